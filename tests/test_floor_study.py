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
    assert "sky130_fd_pr__pfet_01v8_lvt" in real and "sky130_fd_pr__pfet_01v8_lvt" not in ideal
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
