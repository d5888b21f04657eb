# ----------------------------------------------------------------------
# test_bands.py   band rule, netlist digest and the band table
# ----------------------------------------------------------------------

import math
import os
import re
import sys
import tomllib

import pytest

from scripts import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "benches"))
sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "study"))
import bands  # noqa: E402
import floor  # noqa: E402

from bands import Banded, BandError, Verdict  # noqa: E402

TABLE   = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3_bands.toml")
NOTE    = os.path.join(ROOT, "blocks", "mixer", "design.md")
DECK    = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")
PENDING = os.path.join(ROOT, "signoff", "pending")

# Readings of iip3_im3_dbm (dBm) named in REDPAL Architecture, section 5.5,
# and in DR-45: the first core at tt and its ideal-TIA core, both at 0.1 ns
FIRST_CORE = (12.34, 12.86, 12.42, 12.28, 12.03)
IDEAL_TIA  = (15.09, 10.38, 22.83, 16.74, 16.14)


def named(values):
    return dict(zip(bands.READINGS, values))

# ----------------------------------------------------------------------
# Band of five readings
# ----------------------------------------------------------------------


@pytest.mark.parametrize("values, expected", [
    (FIRST_CORE, 0.83), (FIRST_CORE[::-1], 0.83),
    (IDEAL_TIA, 12.45), (IDEAL_TIA[::-1], 12.45)],
    ids=["first_core", "first_core_reversed", "ideal_tia", "ideal_tia_reversed"])
def test_band_of_the_recorded_sets(values, expected):
    assert bands.band(named(values)) == pytest.approx(expected, abs=1e-9)


def test_band_of_equal_readings_is_zero():
    assert bands.band(named((9.5,) * 5)) == 0.0


@pytest.mark.parametrize("change, reason", [
    (lambda readings: readings.pop("step/9"), "the reading step/9 is missing"),
    (lambda readings: readings.update({"reltol/3": "+12.3x"}),
     "the reading reltol/3 is not a number: '+12.3x'"),
    (lambda readings: readings.update({"own": None}), "the reading own is not a number"),
    (lambda readings: readings.update({"own": True}), "the reading own is not a number"),
    (lambda readings: readings.update({"step/3": math.nan}), "the reading step/3 is nan"),
    (lambda readings: readings.update({"reltol/9": -math.inf}), "the reading reltol/9 is -inf"),
    (lambda readings: readings.update({"step/27": 12.0}), "step/27 is not one of"),
], ids=["missing", "unparsed", "none", "bool", "nan", "infinite", "extra"])
def test_band_refuses_a_bad_reading(change, reason):
    readings = named(FIRST_CORE)
    change(readings)
    with pytest.raises(BandError, match=re.escape(reason)):
        bands.band(readings)


def test_band_refuses_unnamed_readings():
    with pytest.raises(BandError, match="not named"):
        bands.band(list(FIRST_CORE))

# ----------------------------------------------------------------------
# Comparisons of banded readings
# ----------------------------------------------------------------------


@pytest.mark.parametrize("difference, counts", [(1.6601, True), (1.6599, False)],
                         ids=["just_past", "just_short"])
@pytest.mark.parametrize("bands_of", [(0.83, 0.40), (0.40, 0.83)], ids=["wider_first", "wider_second"])
def test_difference_against_twice_the_band(difference, counts, bands_of):
    upper, lower = Banded(12.0 + difference, bands_of[0]), Banded(12.0, bands_of[1])
    assert bands.exceeds(upper, lower) is counts
    assert bands.exceeds(lower, upper) is False


@pytest.mark.parametrize("difference, verdict", [
    (1.39, Verdict.MET), (1.41, Verdict.UNDECIDED), (2.59, Verdict.UNDECIDED),
    (2.61, Verdict.MISSED)], ids=["met", "just_past_met", "just_short_of_missed", "missed"])
@pytest.mark.parametrize("bands_of", [(0.3, 0.1), (0.1, 0.3)], ids=["wider_first", "wider_second"])
@pytest.mark.parametrize("sign", [1, -1], ids=["first_above", "first_below"])
def test_comparison_within_a_tolerance(difference, verdict, bands_of, sign):
    # tolerance 2 dB and a larger band of 0.3 dB: met up to 1.4 dB, missed past 2.6 dB
    first, second = Banded(12.0 + sign * difference, bands_of[0]), Banded(12.0, bands_of[1])
    assert bands.compare(first, second, 2.0) is verdict
    assert bands.compare(second, first, 2.0) is verdict


@pytest.mark.parametrize("difference", [0.0, 1.0, 40.0], ids=["equal", "close", "far"])
@pytest.mark.parametrize("order", ["real_first", "ideal_first"])
def test_comparison_undecided_by_a_wide_band_fails(difference, order):
    # the first core against its ideal-TIA core at 0.1 ns, against 2 dB (DR-45)
    real = Banded(12.34, bands.band(named(FIRST_CORE)))
    ideal = Banded(12.34 + difference, bands.band(named(IDEAL_TIA)))
    pair = (real, ideal) if order == "real_first" else (ideal, real)
    verdict = bands.compare(*pair, 2.0)
    assert verdict is Verdict.UNDECIDED
    assert not verdict.passed


def test_only_met_passes():
    assert [verdict.passed for verdict in Verdict] == [True, False, False]


@pytest.mark.parametrize("make, reason", [
    (lambda: Banded(math.nan, 0.5), "the reading value is nan"),
    (lambda: Banded(12.0, -0.1), "the band -0.1 is negative"),
    (lambda: Banded("12.0", 0.5), "the reading value is not a number"),
    (lambda: bands.compare(Banded(1.0, 0.1), Banded(1.0, 0.1), -1.0), "tolerance -1.0 is negative"),
    (lambda: bands.compare(Banded(1.0, 0.1), Banded(1.0, 0.1), None), "tolerance is not a number"),
], ids=["nan_value", "negative_band", "text_value", "negative_tolerance", "no_tolerance"])
def test_garbled_comparison_fails(make, reason):
    with pytest.raises(BandError, match=re.escape(reason)):
        make()


def test_guarded_reading_is_the_reading_less_its_band():
    assert Banded(12.34, 0.83).guarded == pytest.approx(11.51, abs=1e-12)

# ----------------------------------------------------------------------
# Netlist digest
# ----------------------------------------------------------------------

NETLIST = """\
* two cells
.subckt amp in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
R1 vdd out 10k ; load
.ends amp
.subckt top a b vdd vss
X1 a b vdd vss amp
.ends top
"""


def test_digest_ignores_order_case_spacing_and_comments():
    reordered = (".SUBCKT top a b vdd vss\nX1 a b\n+ vdd vss amp\n.ENDS top\n"
                 "* the amplifier\n.subckt amp in out vdd vss\n"
                 "XM1  out in vss vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 m=2\n"
                 "R1 vdd out 10k\n.ends amp\n")
    assert bands.netlist_digest(reordered) == bands.netlist_digest(NETLIST)


@pytest.mark.parametrize("old, new", [("W=1 ", "W=0.5 "), ("10k", "12k"), ("X1 a b", "X1 b a")],
                         ids=["width", "resistor", "ports"])
def test_digest_follows_a_changed_netlist(old, new):
    assert bands.netlist_digest(NETLIST.replace(old, new)) != bands.netlist_digest(NETLIST)


@pytest.mark.parametrize("text, reason", [
    ("R1 a b 1k\n", "holds no subcircuit"),
    (".subckt amp a b\nR1 a b 1k\n", "amp has no .ends"),
    (NETLIST + NETLIST, "amp is defined twice"),
    ("+ a b\n.subckt amp a b\n.ends amp\n", "a continuation opens the netlist"),
], ids=["none", "unclosed", "twice", "continuation_first"])
def test_digest_refuses_a_garbled_netlist(text, reason):
    with pytest.raises(BandError, match=re.escape(reason)):
        bands.netlist_digest(text)

# ----------------------------------------------------------------------
# The committed band table
# ----------------------------------------------------------------------


def table():
    with open(TABLE, "rb") as handle:
        return tomllib.load(handle)["band"]


def test_table_digest_is_the_netlist_built_now(tmp_path):
    # A changed schematic reopens the table until the floor study reads it (DR-47)
    faults = {name: fault for fault, name in floor.CORE_NAMES.items()}
    for entry in table():
        case = floor.Case("smooth", entry["step"], entry["reltol"], corner=entry["corner"],
                          fault=faults[entry["core"]])
        built = bands.netlist_digest(floor.cells(case, str(tmp_path)))
        assert entry["netlist"] == built, (entry["core"], entry["corner"])


def test_table_holds_every_core_corner_and_setting():
    held = {(entry["core"], entry["corner"], entry["step"], entry["reltol"]) for entry in table()}
    wanted = {(floor.CORE_NAMES[fault], corner, setting.step, setting.reltol)
              for corner, fault, setting in floor.band_plan()}
    assert held == wanted


def test_design_note_carries_the_table_as_written():
    entries = table()
    text = (floor.band_markdown(entries, floor.guarded_rows()) + "\n\n"
            + floor.fault_markdown(entries))
    with open(NOTE, encoding="utf-8") as handle:
        note = handle.read()
    assert f"{floor.BEGIN}\n{text}\n{floor.END}" in note


def settings():
    """The bench's setting at each corner, from the lines that give its grid
    step, tolerance, options and tran."""
    with open(DECK, encoding="utf-8") as handle:
        control = handle.read().split(".control")[1]
    found = re.findall(r"let grid_step = (\S+)\n\s*let tolerance = (\S+)\n"
                       r"\s*option trtol=1000 reltol=(\S+)\n\s*tran (\S+) 105u 5u (\S+)\n", control)
    assert len(found) == 1, "the bench gives one setting to every corner"
    setting = dict(zip(("grid", "tolerance", "reltol", "sample", "step"), found[0]))
    return {corner: setting for corner in ("tt", "ss_hot", "ff_cold")}


def number(text):
    return float(eval(text.replace("p", "e-12").replace("n", "e-9"), {}))


def test_the_setting_is_one_grid():
    for branch in settings().values():
        assert number(branch["step"]) == pytest.approx(number(branch["grid"]), rel=1e-8)
        assert number(branch["sample"]) == pytest.approx(
            floor.output_step(number(branch["grid"])), rel=1e-12)
        assert float(branch["tolerance"]) == float(branch["reltol"])


def pending_rows():
    with open(PENDING, encoding="utf-8") as handle:
        return dict(line.split(None, 1) for line in handle
                    if line.strip() and not line.startswith("#"))


def test_bench_runs_the_chosen_setting_at_each_corner():
    # where no setting clears, the bench keeps one of the table's and the
    # guarded row stands open with that corner named
    entries = table()
    choice = floor.chosen(entries, floor.guarded_rows())
    for corner, branch in settings().items():
        setting = (number(branch["grid"]), float(branch["tolerance"]))
        entry = choice[corner]
        if entry is not None:
            assert setting[0] == pytest.approx(entry["step"], rel=1e-8), corner
            assert setting[1] == entry["reltol"], corner
            continue
        held = [(each["step"], each["reltol"]) for each in entries
                if each["corner"] == corner and each["core"] == "intact"]
        assert any(setting[0] == pytest.approx(step, rel=1e-8) and setting[1] == reltol
                   for step, reltol in held), corner
        assert corner in pending_rows().get("mixer:spec:iip3_guarded/schematic", ""), corner


def test_guarantee_sits_twice_the_larger_band_below_the_intact_reading():
    # DR-46: only then is a catch of the half-width fault in CI the circuit's
    entries = table()
    target = floor.fault_targets()["aux_half_width"]
    limit, corners = next((minimum, corners) for name, figure, minimum, corners
                          in floor.guarded_rows() if name == target)
    assert len(corners) == 1
    bench = floor.chosen(entries, floor.guarded_rows())[corners[0]]
    half = next(entry for entry in entries if entry["core"] == "aux_half_width"
                and entry["corner"] == corners[0]
                and entry["step"] == bench["step"] and entry["reltol"] == bench["reltol"])
    for path in ("if_i", "if_q"):
        intact = Banded(bench["iip3_im3_dbm"][path]["own"], bands.band(bench["iip3_im3_dbm"][path]))
        faulted = Banded(half["iip3_im3_dbm"][path]["own"], bands.band(half["iip3_im3_dbm"][path]))
        assert intact.value - limit >= 2 * max(intact.band, faulted.band), path
