# ----------------------------------------------------------------------
# test_floor_study.py   decks of the IIP3 floor study
# ----------------------------------------------------------------------

import os
import re
import sys

import numpy as np
import pytest

from scripts import ROOT, crossings, gate_waveforms

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "study"))
import floor  # noqa: E402

BENCH = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")


def bench_lines(pattern):
    with open(BENCH, encoding="utf-8") as handle:
        return re.findall(pattern, handle.read(), re.M)


def test_smooth_case_keeps_the_bench_gates(tmp_path):
    deck = floor.deck(floor.Case("smooth", 0.1e-9, 1e-4), str(tmp_path))
    gates = bench_lines(r"^b(?:ip|qp|in|qn) .*$")
    assert len(gates) == 4
    assert re.findall(r"^b(?:ip|qp|in|qn) .*$", deck, re.M) == gates
    assert not re.findall(r"^v(?:ip|qp|in|qn) ", deck, re.M)
    assert "option trtol=1000" in deck and "tran 2e-10 0.000105 5e-06 1e-10" in deck


def test_pulse_case_replaces_the_gates(tmp_path):
    deck = floor.deck(floor.Case("pulse", 0.3e-9, 3e-5, bypass=True), str(tmp_path))
    assert len(re.findall(r"^v(?:ip|qp|in|qn) .* pulse\(", deck, re.M)) == 4
    assert not re.findall(r"^b(?:ip|qp|in|qn) ", deck, re.M)
    assert "option trtol" not in deck
    assert "option reltol=3e-05" in deck and "option bypass=1" in deck


def test_level_and_corner_reach_the_deck(tmp_path):
    deck = floor.deck(floor.Case("smooth", 0.1e-9, corner="ss_hot", pin=-28.0), str(tmp_path))
    assert ".param pin=-28\n" in deck and ".param vdd=1.62" in deck
    assert "option reltol" not in deck


def test_ideal_case_swaps_only_the_ota(tmp_path):
    real = floor.deck(floor.Case("smooth", 0.1e-9), str(tmp_path))
    ideal = floor.deck(floor.Case("smooth", 0.1e-9, tia="ideal"), str(tmp_path))
    pair = "XM1   d1    inp  tail"
    assert pair in real and pair not in ideal
    assert "eop   outp  cm   inp  inn  5e4" in ideal
    assert real.count("sky130_fd_pr__res_high_po_1p41") == ideal.count(
        "sky130_fd_pr__res_high_po_1p41") == 2


def test_fault_case_halves_the_auxiliary_devices(tmp_path):
    deck = floor.deck(floor.Case("smooth", 0.1e-9, fault="aux_half_width"), str(tmp_path))
    assert len(re.findall(r"^XMN[34] .* W=0\.5 ", deck, re.M)) == 2
    assert len(re.findall(r"^XMP[34] .* W=2\.5 ", deck, re.M)) == 2
    schematic = os.path.join(ROOT, "blocks", "mixer", "schematic", "gm_stage.spice")
    with open(schematic, encoding="utf-8") as handle:
        assert "W=0.5 " not in handle.read()


@pytest.mark.parametrize("step, sample", [(0.1e-9, 0.2e-9), (1e-9 / 30, 0.2e-9),
                                          (1e-9 / 90, 0.2e-9), (0.25e-9, 0.25e-9),
                                          (0.3e-9, 0.3e-9), (0.05e-9, 0.2e-9)])
def test_output_step_is_a_multiple_of_the_grid(step, sample):
    assert floor.output_step(step) == pytest.approx(sample, rel=1e-9)


def gate_crossings(folder, case):
    """50 % rising and falling crossings of the four gates of a case after 9 ns."""
    time, gates = gate_waveforms(folder, floor.stimulus(case))
    return [sorted([*crossings(time, gate, 0.9, True), *crossings(time, gate, 0.9, False)])
            for gate in gates]


def test_pulse_and_smooth_gates_cross_together(tmp_path):
    # A swapped edge or a phase a quarter period off would move a 50 %
    # crossing by 160 ps or 2.5 ns
    (tmp_path / "pulse").mkdir()
    (tmp_path / "smooth").mkdir()
    pulse = gate_crossings(tmp_path / "pulse", floor.Case("pulse", 0.3e-9))
    smooth = gate_crossings(tmp_path / "smooth", floor.Case("smooth", 0.1e-9))
    for trapezoid, logistic in zip(pulse, smooth):
        trapezoid = [moment for moment in trapezoid if moment > 9e-9]
        logistic = [moment for moment in logistic if moment > 9e-9]
        assert len(trapezoid) == len(logistic) >= 2
        assert trapezoid == pytest.approx(logistic, abs=1e-12)


def test_pulse_trace_sample_divides_the_window():
    assert floor.output_step(0.3e-9, "pulse") == pytest.approx(0.25e-9, rel=1e-12)


def cubic_trace(path, step):
    """100 us of two tones through 10 x - 30 x^3 after 1 us of lead, every step (s)."""
    time = np.arange(round(101e-6 / step) + 1) * step
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (-2.5))
    x = amplitude * (np.cos(2 * np.pi * 100e3 * time) + np.cos(2 * np.pi * 130e3 * time + 0.7))
    y = 10 * x - 30 * x ** 3
    np.savetxt(path, np.column_stack([time, y, y]), header="time if_i if_q", comments="",
               fmt="%.9e")


def finished_case(tmp_path, monkeypatch, step):
    # a finished case folder of the study holding a cubic trace
    name = "real_smooth_100ps_1e-04"
    folder = tmp_path / name
    folder.mkdir()
    cubic_trace(str(folder / "iip3.dat"), step)
    (folder / "cpu.txt").write_text("12.5\n")
    (folder / "run.log").write_text("points = 1.000000e+06\n")
    (folder / "iip3.sp").write_text(floor.deck(floor.CASES[name], str(folder)))
    monkeypatch.setattr(floor, "OUTPUT", str(tmp_path))
    return name


def test_finished_case_against_hand(tmp_path, monkeypatch):
    # 10 x - 30 x^3 has its IIP3 at A^2 = 4/3 * 10/30 V^2 into 50 ohm
    name = finished_case(tmp_path, monkeypatch, 0.25e-9)
    readings, cpu, points = floor.finished(name)
    hand = 10 * np.log10((4 / 3 * 10 / 30) / (2 * 50) / 1e-3)
    assert [reading.iip3_im3 for reading in readings] == pytest.approx([hand, hand], abs=0.05)
    assert (cpu, points) == (12.5, 1e6)


def test_unfinished_case_is_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(floor, "OUTPUT", str(tmp_path))
    assert floor.finished("real_smooth_100ps_1e-04") is None


def test_trace_off_the_window_fails(tmp_path, monkeypatch):
    name = finished_case(tmp_path, monkeypatch, 0.3e-9)
    with pytest.raises(floor.iip3_post.PostError, match="not a whole number"):
        floor.finished(name)


def test_changed_deck_is_not_finished(tmp_path, monkeypatch):
    # a case run on another netlist or setting is run again, not reused (DR-47)
    name = finished_case(tmp_path, monkeypatch, 0.25e-9)
    deck = tmp_path / name / "iip3.sp"
    deck.write_text(deck.read_text().replace("W=1 ", "W=1.5 ", 1))
    assert floor.finished(name) is None


@pytest.mark.parametrize("line", ["* an older header line\n", "\n", ".csparam supply = {vdd}\n"],
                         ids=["comment", "blank", "csparam"])
def test_deck_changed_in_a_line_that_runs_nothing_is_finished(tmp_path, monkeypatch, line):
    name = finished_case(tmp_path, monkeypatch, 0.25e-9)
    deck = tmp_path / name / "iip3.sp"
    deck.write_text(line + deck.read_text())
    assert floor.finished(name) is not None

# ----------------------------------------------------------------------
# Bands of the bench's settings
# ----------------------------------------------------------------------


def test_band_cases_tighten_step_and_reltol_threefold():
    names = floor.band_cases(floor.Setting(0.1e-9, 1e-4), "ss_hot")
    assert names == {"own": "real_smooth_100ps_1e-04_ss_hot",
                     "step/3": "real_smooth_33ps_1e-04_ss_hot",
                     "step/9": "real_smooth_11ps_1e-04_ss_hot",
                     "reltol/3": "real_smooth_100ps_3.3e-05_ss_hot",
                     "reltol/9": "real_smooth_100ps_1.1e-05_ss_hot"}
    cases = {reading: floor.CASES[name] for reading, name in names.items()}
    assert cases["step/9"].step == pytest.approx(0.1e-9 / 9, rel=1e-12)
    assert cases["reltol/9"].reltol == pytest.approx(1e-4 / 9, rel=1e-12)
    assert {case.corner for case in cases.values()} == {"ss_hot"}
    assert floor.band_cases(floor.Setting(0.1e-9, 1e-4), "tt", "aux_half_width")["own"] \
        == "real_smooth_100ps_1e-04_half"


def test_ideal_band_cases_swap_the_ota_at_every_corner():
    for corner, setting in floor.IDEAL_PLAN:
        names = floor.band_cases(setting, corner, tia="ideal")
        cases = [floor.CASES[name] for name in names.values()]
        assert all(name.startswith("ideal_smooth_") for name in names.values())
        assert {(case.tia, case.corner) for case in cases} == {("ideal", corner)}
    assert {corner for corner, _ in floor.IDEAL_PLAN} == {"tt", "ss_hot", "ff_cold"}


def test_grid_count_holds_both_ends():
    assert floor.grid_count(0.1e-9) == 1000001
    assert floor.grid_count(1e-9 / 30) == 3000001


def entry(corner, step, im3_i, im3_q, bound=(20.0,) * 5, core="intact"):
    """A band entry with given iip3_im3_dbm readings per path."""
    def readings(values):
        return dict(zip(floor.bands.READINGS, values))
    return {"core": core, "corner": corner, "step": step, "reltol": 1e-4,
            "iip3_im3_dbm": {"if_i": readings(im3_i), "if_q": readings(im3_q)},
            "iip3_dbm": {"if_i": readings(bound), "if_q": readings(bound)}}


ROWS = [("guarantee", "iip3_im3_dbm", 3.0, ["tt"]), ("spec", "iip3_dbm", 3.0, ["tt", "ss_hot"])]

# own 5.0 and a band of 1.99 or 2.01 puts the reading less band just over or under 3 dBm
INSIDE = (5.0, 5.5, 3.51, 5.0, 5.0)
PAST   = (5.0, 5.5, 3.49, 5.0, 5.0)


@pytest.mark.parametrize("im3_i, im3_q, missed", [
    (INSIDE, INSIDE, []), (PAST, INSIDE, ["guarantee"]), (INSIDE, PAST, ["guarantee"])],
    ids=["both_clear", "i_worse", "q_worse"])
def test_worst_path_against_the_row(im3_i, im3_q, missed):
    assert floor.clears(entry("tt", 0.1e-9, im3_i, im3_q), ROWS)[1] == missed


def test_row_of_other_corners_is_not_applied():
    assert floor.clears(entry("ff_cold", 0.1e-9, PAST, PAST, PAST), ROWS) == ([], [])


@pytest.mark.parametrize("cheap, dear, chosen", [
    (INSIDE, INSIDE, 0.25e-9), (PAST, INSIDE, 0.1e-9), (INSIDE, PAST, 0.25e-9),
    (PAST, PAST, None)], ids=["both", "dear_only", "cheap_only", "neither"])
def test_cheapest_setting_that_clears(monkeypatch, cheap, dear, chosen):
    monkeypatch.setattr(floor, "BAND_PLAN", ((("tt", None), (floor.COARSE, floor.FINE)),))
    entries = [entry("tt", 0.1e-9, dear, dear), entry("tt", 0.25e-9, cheap, cheap),
               entry("tt", 0.25e-9, PAST, PAST, core="aux_half_width")]
    found = floor.chosen(entries, ROWS, targets={})["tt"]
    assert (found and found["step"]) == chosen


# own 10.0 and a band of 3.49 or 3.51 puts the row just inside or past twice the band
NARROW = (10.0, 10.5, 10.0, 10.0, 10.0)
NEAR   = (10.0, 10.0, 6.51, 10.0, 10.0)
FAR    = (10.0, 10.0, 6.49, 10.0, 10.0)
TARGETS = {"aux_half_width": "guarantee"}


def faulted_plan(monkeypatch):
    settings = (floor.COARSE, floor.FINE)
    monkeypatch.setattr(floor, "BAND_PLAN", ((("tt", None), settings),
                                             (("tt", "aux_half_width"), settings)))


@pytest.mark.parametrize("intact, half, chosen", [
    (NARROW, NARROW, 0.25e-9), (NEAR, NARROW, 0.25e-9), (NARROW, NEAR, 0.25e-9),
    (FAR, NARROW, 0.1e-9), (NARROW, FAR, 0.1e-9)],
    ids=["narrow", "intact_near", "half_near", "intact_far", "half_far"])
def test_fault_row_twice_the_larger_band_below(monkeypatch, intact, half, chosen):
    # DR-46: the cheap setting is passed over where either core's band is too wide
    faulted_plan(monkeypatch)
    entries = [entry("tt", 0.25e-9, intact, intact), entry("tt", 0.1e-9, NARROW, NARROW),
               entry("tt", 0.25e-9, half, half, core="aux_half_width"),
               entry("tt", 0.1e-9, NARROW, NARROW, core="aux_half_width")]
    assert floor.chosen(entries, ROWS, TARGETS)["tt"]["step"] == chosen


def test_setting_without_the_faulted_readings_is_not_chosen(monkeypatch):
    faulted_plan(monkeypatch)
    entries = [entry("tt", 0.25e-9, NARROW, NARROW), entry("tt", 0.1e-9, NARROW, NARROW),
               entry("tt", 0.1e-9, NARROW, NARROW, core="aux_half_width")]
    assert floor.chosen(entries, ROWS, TARGETS)["tt"]["step"] == 0.1e-9
    assert floor.chosen(entries[:2], ROWS, TARGETS)["tt"] is None


def test_fault_targets_read_from_the_configuration():
    assert floor.fault_targets()["aux_half_width"] == "iip3_guarantee_ff_cold"
