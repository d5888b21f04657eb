# ----------------------------------------------------------------------
# test_gm_study.py   Gm stage fit, corners and netlist variants
# ----------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

from scripts import ROOT

STUDY = os.path.join(ROOT, "blocks", "mixer", "study")
if STUDY not in sys.path:
    sys.path.insert(0, STUDY)

import corners  # noqa: E402
import gm_fit  # noqa: E402
from gm_fit import (BiasError, FitError, Point, check_bias, forced_share, iip3_dbm,  # noqa: E402
                    odd_fit, two_tone_dbm, variant)

# ----------------------------------------------------------------------
# Polynomial fit
# ----------------------------------------------------------------------

VOLTS = np.linspace(-0.2, 0.2, 161)


def test_odd_fit_recovers_coefficients():
    amps = 2e-3 * VOLTS - 0.5e-3 * VOLTS ** 3 + 4e-3 * VOLTS ** 5 + 1e-4 * VOLTS ** 2
    a1, a3, a5 = odd_fit(VOLTS, amps)
    assert a1 == pytest.approx(2e-3, rel=1e-9)
    assert a3 == pytest.approx(-0.5e-3, rel=1e-6)
    assert a5 == pytest.approx(4e-3, rel=1e-4)


def test_odd_fit_ignores_even_terms_and_offset():
    amps = 3e-3 * VOLTS + 7e-5 + 2e-3 * VOLTS ** 2 + 1e-2 * VOLTS ** 4
    a1, a3, _ = odd_fit(VOLTS, amps)
    assert a1 == pytest.approx(3e-3, rel=1e-9)
    assert abs(a3) < 1e-12


@pytest.mark.parametrize("volts", [np.linspace(-0.2, 0.1, 61), np.linspace(0, 0.2, 61),
                                   np.linspace(-0.2, 0.2, 7)])
def test_odd_fit_refuses_a_sweep_not_symmetric_or_too_short(volts):
    with pytest.raises(FitError):
        odd_fit(volts, 1e-3 * volts)


# ----------------------------------------------------------------------
# Bias condition of the fit
# ----------------------------------------------------------------------

# 150 uA of main and 5 uA of auxiliary current in the NMOS branch
BRANCH = {"i_mn1": 150e-6, "i_mn5": 5e-6}


@pytest.mark.parametrize("sign", [1, -1])
def test_bias_just_under_the_limit_passes_in_either_sense(sign):
    figures = {**BRANCH, "i_short": sign * 0.0099 * 155e-6}
    assert check_bias(figures) == pytest.approx(0.0099)


@pytest.mark.parametrize("sign", [1, -1])
def test_bias_just_past_the_limit_fails_in_either_sense(sign):
    figures = {**BRANCH, "i_short": sign * 0.0101 * 155e-6}
    with pytest.raises(BiasError, match="1.01 %"):
        check_bias(figures)


def test_bias_share_counts_the_auxiliary_branch():
    # 1.5 uA is 1 % of the main device alone but under it with the auxiliary
    assert forced_share({**BRANCH, "i_short": 1.5e-6}) == pytest.approx(1.5 / 155)
    with pytest.raises(BiasError):
        check_bias({"i_mn1": 150e-6, "i_short": 1.52e-6})


@pytest.mark.parametrize("figures", [{"i_mn1": 150e-6}, {"i_short": 0.0},
                                     {"i_mn1": 0.0, "i_short": 0.0},
                                     {"i_mn1": float("nan"), "i_short": 0.0},
                                     {"i_mn1": 150e-6, "i_short": float("inf")}])
def test_bias_without_a_readable_current_fails(figures):
    with pytest.raises(FitError):
        check_bias(figures)


# ----------------------------------------------------------------------
# IIP3 from coefficients
# ----------------------------------------------------------------------


def test_iip3_by_hand():
    # a1 = 1 S and a3 = -4/3 S/V^2 give a 1 V intercept, 10 log10(1 / 0.1) = +10 dBm
    assert iip3_dbm(1.0, -4 / 3) == pytest.approx(10.0, abs=1e-9)


def test_iip3_does_not_depend_on_the_sign_of_a3():
    assert iip3_dbm(2e-3, -1e-3) == pytest.approx(iip3_dbm(2e-3, 1e-3))


def test_iip3_scales_with_the_ratio():
    # Four times a3 is 6 dB less intercept amplitude, 6.02 dB less power
    assert iip3_dbm(2e-3, -4e-3) == pytest.approx(iip3_dbm(2e-3, -1e-3) - 20 * math.log10(2), abs=1e-9)


def test_two_tone_without_a5_equals_the_intercept():
    for level in (-25, -37):
        assert two_tone_dbm(2e-3, -1e-3, 0.0, level) == pytest.approx(iip3_dbm(2e-3, -1e-3), abs=1e-9)


def test_two_tone_with_opposing_a5_reads_high_near_its_null():
    # At -25 dBm (17.8 mV) an a5 of 0.4 cancels about half the IM3 of a3,
    # since (25/8) a5 A^2 = 3.95e-4 against (3/4) |a3| = 7.5e-4, so about 3 dB
    # high there and under 0.2 dB at -37 dBm, where A^2 is 16 times smaller
    intercept = iip3_dbm(2e-3, -1e-3)
    high = two_tone_dbm(2e-3, -1e-3, 0.4, -25)
    low = two_tone_dbm(2e-3, -1e-3, 0.4, -37)
    assert high - intercept == pytest.approx(-10 * math.log10(1 - 3.95e-4 / 7.5e-4), abs=0.05)
    assert 0 < low - intercept < 0.2


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------


def test_specified_corners_follow_the_limits_file():
    assert [corners.CORNERS[name].vdd for name in corners.SPECIFIED] == [1.80, 1.62, 1.98]
    assert [corners.CORNERS[name].temp for name in corners.SPECIFIED] == [27, 85, -40]


def test_header_swaps_passive_corner():
    text = corners.header(corners.CORNERS["ss_hot"])
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "res_nom" not in text
    assert "res_high__cap_high" in text
    assert ".temp 85" in text and ".param vdd=1.62" in text


def test_header_keeps_nominal_passives_at_tt():
    text = corners.header(corners.CORNERS["tt"])
    assert "parameters_res_nom.spice" in text and "parameters_fet_tt.spice" in text


def test_header_without_kit_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.header(corners.CORNERS["tt"], pdk_root=str(tmp_path))


def test_header_with_garbled_library_fails(tmp_path):
    path = tmp_path / corners.LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text("* no sections here\n")
    with pytest.raises(corners.CornerError, match="no section tt"):
        corners.header(corners.CORNERS["tt"], pdk_root=str(tmp_path))


# ----------------------------------------------------------------------
# Netlist variants
# ----------------------------------------------------------------------


def lines_of(text, name):
    return [line for line in text.split("\n") if line.split()[:1] == [name]]


def test_fit_variant_replaces_input_capacitors_and_bias_resistors():
    text = variant(Point())
    for name in gm_fit.COUPLING:
        assert lines_of(text, name) == []
        assert len(lines_of(text, "E" + name[1:])) == 1
    for name in gm_fit.BIAS_RESISTORS:
        assert lines_of(text, name) == []


def test_transient_variant_keeps_the_schematic():
    assert variant(Point(), fit=False) == open(gm_fit.SCHEMATIC).read()


def test_half_state_halves_each_auxiliary_width():
    full = variant(Point(), fit=False)
    half = variant(Point(auxiliary="half"), fit=False)
    for name in gm_fit.AUXILIARY:
        width = float(lines_of(full, name)[0].split("W=")[1].split()[0])
        halved = float(lines_of(half, name)[0].split("W=")[1].split()[0])
        assert halved == pytest.approx(width / 2)
    for name in gm_fit.LIMITERS:
        assert lines_of(full, name) == lines_of(half, name)


def test_none_state_drops_auxiliary_and_limiter_devices():
    text = variant(Point(auxiliary="none"), fit=False)
    for name in gm_fit.AUXILIARY + gm_fit.LIMITERS:
        assert lines_of(text, name) == []


@pytest.mark.parametrize("point", [Point(sizes={"XNOPE": {"m": 2}}), Point(auxiliary="quarter"),
                                   Point(sizes={"XMN1": {"nf": 2}})])
def test_bad_variant_is_refused(point):
    with pytest.raises(FitError):
        variant(point)


# ----------------------------------------------------------------------
# Runs that cannot be read
# ----------------------------------------------------------------------


@pytest.mark.parametrize("simulator, reason", [("false", "ngspice failed"), ("true", "printed no")])
def test_run_that_fails_or_prints_nothing_is_refused(tmp_path, monkeypatch, simulator, reason):
    monkeypatch.setattr(gm_fit, "NGSPICE", simulator)
    with pytest.raises(FitError, match=reason):
        gm_fit.run(Point(), "tt", str(tmp_path / "run"))
