# ----------------------------------------------------------------------
# test_sizing_study.py   auxiliary sizing on the whole core
# ----------------------------------------------------------------------

import os
import sys
from types import SimpleNamespace

import pytest

from scripts import ROOT

STUDY = os.path.join(ROOT, "blocks", "mixer", "study")
if STUDY not in sys.path:
    sys.path.insert(0, STUDY)

import gm_fit  # noqa: E402
import sizing  # noqa: E402
import iip3_post  # noqa: E402
from sizing import Design  # noqa: E402

# ----------------------------------------------------------------------
# Design points
# ----------------------------------------------------------------------


def _statements(text):
    return [" ".join(line.split()) for line in text.splitlines()
            if line.strip() and not line.startswith("*")]


def test_drawn_point_is_the_schematic():
    with open(gm_fit.SCHEMATIC, encoding="utf-8") as stream:
        drawn = stream.read()
    point = sizing.POINTS[sizing.DRAWN].point()
    assert _statements(gm_fit.variant(point, fit=False)) == _statements(drawn)


def test_limiter_replicas_follow_the_gate_replica():
    sizes = Design(12, 1, 8, 4, 1.5, 2).point().sizes
    assert sizes["XMNG"] == {"m": 8}
    assert sizes["XMNA"] == sizes["XMNL"] == {"m": 12}
    assert sizes["XMPA"] == sizes["XMPL"] == {"m": 8}
    assert sizes["XMN3"] == sizes["XMN6"] == {"m": 12}
    assert sizes["XMP4"] == {"m": 1}


@pytest.mark.parametrize("design, gone", [
    (Design(8, 0, 4, 8, 2, 2), ("XMP3", "XMP4", "XMP5", "XMP6")),
    (Design(0, 2, 4, 8, 2, 2), ("XMN3", "XMN4", "XMN5", "XMN6")),
])
def test_zero_fingers_leave_the_devices_out(design, gone):
    text = gm_fit.variant(design.point(), fit=False)
    names = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
    assert not names & set(gone)


def test_names_and_cases():
    design = Design(16, 1, 8, 8, 2, 2)
    assert design.name == "n16g8l2_p1g8l2"
    assert sizing.case_name(design.name, "half", "ss_hot") == "n16g8l2_p1g8l2_half_ss_hot_100ps_1e-04"
    assert sizing.case_name(design.name, "none", "tt", pin=-31.0).endswith("_m31")


def test_deck_holds_the_corner_and_the_point():
    text = sizing.deck("n4g4l1_p1g8l2", "none", "ss_hot")
    assert ".temp 85" in text and "XMN3" not in text
    assert "tran " in text and "trtol=1000" in text

# ----------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------


def _path(iip3, im3):
    return SimpleNamespace(iip3_im3=iip3, im3_dbc=im3)


@pytest.mark.parametrize("paths", [
    [_path(15.0, -80.0), _path(16.0, -82.0)],
    [_path(16.0, -82.0), _path(15.0, -80.0)],
])
def test_worst_takes_the_weaker_path_in_either_order(paths):
    assert sizing.worst(paths) == (15.0, -80.0)


def test_missing_case_reads_none(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "OUTPUT", str(tmp_path))
    monkeypatch.setattr(sizing, "drawn_reading", lambda state, corner: None)
    assert sizing.reading("absent") is None
    assert "| n16g8l2_p1g8l2 |" not in sizing.sizing_table()


def test_garbled_trace_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "OUTPUT", str(tmp_path))
    folder = tmp_path / "case"
    folder.mkdir()
    (folder / "cpu.txt").write_text("1.0\n")
    (folder / "iip3.dat").write_text("time if_i if_q\n0 nan\n")
    with pytest.raises(iip3_post.PostError, match="rows of 2 values"):
        sizing.reading("case")


def test_table_leaves_worst_blank_until_every_corner_ran(monkeypatch):
    found = {("n16g8l2_p1g8l2", "full", "tt"): [_path(20.0, -90.0)] * 2}

    def fake(name, pin=sizing.PIN):
        for (design, state, corner), paths in found.items():
            if name == sizing.case_name(design, state, corner):
                return paths
        return None

    monkeypatch.setattr(sizing, "reading", fake)
    monkeypatch.setattr(sizing, "drawn_reading", lambda state, corner: None)
    row = [line for line in sizing.sizing_table().splitlines() if "n16g8l2_p1g8l2 | full" in line][0]
    assert "+20.00 (-90.0)" in row and row.endswith("|  |")
    for corner in sizing.ORDER:
        found[("n16g8l2_p1g8l2", "full", corner)] = [_path(19.0 if corner == "ff_hot" else 21.0, -88.0)] * 2
    found[("n16g8l2_p1g8l2", "full", "tt")] = [_path(20.0, -90.0)] * 2
    row = [line for line in sizing.sizing_table().splitlines() if "n16g8l2_p1g8l2 | full" in line][0]
    assert row.endswith("| +19.00 |")


@pytest.mark.parametrize("state, corner", [("none", "tt"), ("half", "ss_cold"), ("full", "ff_hot")])
def test_drawn_point_outside_the_band_plan_has_no_band_reading(state, corner):
    assert sizing.drawn_reading(state, corner) is None
