# ----------------------------------------------------------------------
# test_backend_study.py   readings of the back-end study
# ----------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

from scripts import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "study"))
import backend  # noqa: E402
import bands  # noqa: E402
import iip3_post  # noqa: E402

LEVELS = (-31, -28, -25, -22, -19)


# ----------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------


def test_compression_point_between_levels():
    gains = (20.0, 20.0, 19.9, 19.5, 18.5)
    assert backend.compression_point(LEVELS, gains) == pytest.approx(-20.5)


@pytest.mark.parametrize("last, found", [(18.99, True), (19.01, False)])
def test_compression_point_just_past_one_db(last, found):
    point = backend.compression_point(LEVELS, (20.0, 20.0, 19.9, 19.5, last))
    assert (point is not None) is found
    if found:
        assert -19.1 < point <= -19.0


def test_compression_point_after_expansion_keeps_the_first_level():
    # the gain rises 0.5 dB before it falls, and the point is judged
    # against the first level's gain, not the highest
    gains = (20.0, 20.5, 20.2, 19.4, 18.6)
    assert backend.compression_point(LEVELS, gains) == pytest.approx(-22 + 3 * 0.4 / 0.8)


@pytest.mark.parametrize("levels, gains, reason", [
    (LEVELS, (20.0, 19.0), "levels against"),
    ((-31,), (20.0,), "levels against"),
    (LEVELS, (20.0, 20.0, math.nan, 19.5, 18.5), "not a finite number"),
    (LEVELS, (20.0, 20.0, None, 19.5, 18.5), "not a finite number"),
    ((-31, -25, -28, -22, -19), (20.0, 20.0, 19.9, 19.5, 18.5), "do not rise")])
def test_compression_point_refuses_bad_input(levels, gains, reason):
    with pytest.raises(backend.BackendError, match=reason):
        backend.compression_point(levels, gains)


# ----------------------------------------------------------------------
# IM3 slope, stronger and weaker readings
# ----------------------------------------------------------------------


def test_slope_of_a_third_order_product():
    assert backend.im3_slope((-31, -25, -19), (-104.0, -92.0, -80.0)) == pytest.approx(2.0)


@pytest.mark.parametrize("levels, im3, reason", [
    ((-31, -19), (-104.0,), "IM3 readings"),
    ((-31, -19), (-104.0, math.inf), "not a finite number"),
    ((-25, -25), (-90.0, -90.0), "span nothing")])
def test_slope_refuses_bad_input(levels, im3, reason):
    with pytest.raises(backend.BackendError, match=reason):
        backend.im3_slope(levels, im3)


class Fake:
    def __init__(self, im3_dbc):
        self.im3_dbc = im3_dbc


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stronger_im3_over_paths_in_both_orders(order):
    readings = [Fake(-95.0), Fake(-88.0)]
    assert backend.stronger_im3([readings[index] for index in order]) == -88.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_weaker_path_in_both_orders(order):
    readings = [bands.Banded(21.9, 0.5), bands.Banded(21.5, 1.5)]
    assert backend.weaker([readings[index] for index in order]) == readings[1]


@pytest.mark.parametrize("pick", [backend.stronger_im3, backend.weaker])
def test_an_empty_run_has_no_reading(pick):
    with pytest.raises(backend.BackendError, match="without path readings"):
        pick([])


# ----------------------------------------------------------------------
# Source resistance from a trace
# ----------------------------------------------------------------------


def write_trace(path, name, time, values):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"time {name}\n")
        for row in zip(time, values):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def output(tmp_path, monkeypatch):
    monkeypatch.setattr(backend, "OUTPUT", str(tmp_path))
    return tmp_path


def test_source_resistance_against_hand(output):
    # 10 nA leaves one held input and enters the other, 1 mV each side:
    # 100 kohm, and the printed difference of the two currents is 20 nA
    time = np.arange(25001) * 1e-9
    folder = output / "source_tt"
    folder.mkdir()
    write_trace(folder / "source.dat", "source", time, 20e-9 * np.sin(2 * np.pi * 100e3 * time))
    assert backend.source_resistance("tt") == pytest.approx(100e3, rel=1e-3)


def test_source_resistance_of_a_missing_run_is_none(output):
    assert backend.source_resistance("tt") is None


def test_source_resistance_of_a_garbled_trace_fails(output):
    folder = output / "source_tt"
    folder.mkdir()
    (folder / "source.dat").write_text("time source\n0 1\n1e-9 nope\n")
    with pytest.raises(iip3_post.PostError, match="garbled"):
        backend.source_resistance("tt")


# ----------------------------------------------------------------------
# TIA alone and its band
# ----------------------------------------------------------------------


def tia_trace(folder, im3_dbc):
    time = backend.TIA_SETTLE + np.arange(10001) * backend.TIA_SAMPLE
    tone, product = 0.2, 0.2 * 10 ** (im3_dbc / 20)
    values = (tone * (np.sin(2 * np.pi * 100e3 * time) + np.sin(2 * np.pi * 130e3 * time))
              + product * (np.sin(2 * np.pi * 70e3 * time) + np.sin(2 * np.pi * 160e3 * time)))
    folder.mkdir(parents=True)
    write_trace(folder / "tia.dat", backend.PATH, time, values)


def test_tia_reading_against_hand_and_its_band(output):
    # IIP3 is the core's level less half the IM3 in dBc
    values = {"own": -100.0, "step/3": -100.4, "step/9": -99.8, "reltol/3": -100.0,
              "reltol/9": -100.2}
    for reading, im3 in values.items():
        tia_trace(output / f"tia_tt_{reading.replace('/', '')}", im3)
    found = backend.tia_reading("tt")
    assert found.value == pytest.approx(-25 + 50.0, abs=0.01)
    assert found.band == pytest.approx(0.3, abs=0.01)


def test_tia_reading_without_every_run_is_none(output):
    for reading in bands.READINGS[:-1]:
        tia_trace(output / f"tia_tt_{reading.replace('/', '')}", -100.0)
    assert backend.tia_reading("tt") is None


# ----------------------------------------------------------------------
# Loop gain by hand and the conv gain
# ----------------------------------------------------------------------


def test_hand_loop_against_the_open_loop_gain():
    # with Rs far above Rf and the input capacitor's share, the noise gain
    # tends to 1 + Rf Cf's share only, so the loop gain sits under A(f)
    omega = 2 * math.pi * 100e3
    open_loop = 20 * math.log10(backend.GM1["tt"] / (omega * backend.CC_FARAD))
    loop = backend.hand_loop("tt", 1e12, 100e3)
    assert open_loop - 1.0 < loop < open_loop
    assert backend.hand_loop("tt", 5e3, 100e3) < loop - 6


def test_conv_gain_of_a_run_printing_one_path_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(backend.levers, "OUTPUT", str(tmp_path))
    folder = tmp_path / "conv_tt_bypass"
    folder.mkdir()
    (folder / "run.log").write_text("gain_db = 2.0666e+01\n")
    with pytest.raises(RuntimeError, match="both paths"):
        backend.conv_gain("tt")
    (folder / "run.log").write_text("gain_db = 2.0666e+01\ngain_db = 2.0734e+01\n")
    assert backend.conv_gain("tt") == pytest.approx(20.666)
