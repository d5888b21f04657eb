# ----------------------------------------------------------------------
# test_iip3_post.py   IIP3 post script against hand values and ngspice
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from scripts import PYTHON, ROOT, crossings, gate_waveforms, load

SCRIPT = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3_post.py")
DECK   = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")
LIMITS = os.path.join(ROOT, "signoff", "mixer.limits.toml")
CASES  = os.path.join(ROOT, "tests", "cases", "iip3")

iip3_post = load("iip3_post", SCRIPT)

HAND_DB        = 0.1            # allowed distance from a hand value
PATHS          = ("if_i", "if_q")
STEP           = 100e-9         # s, numpy traces at 10 MHz
LEAD           = 200            # samples before the window
FALSE_IM3_DBC  = -96.0          # DR-7, linear switched mixer at a 0.3 ns step

# ----------------------------------------------------------------------
# The row and the bench, read from the files that sign-off reads
# ----------------------------------------------------------------------


def row_minimum(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["min"] for row in rows if row["name"] == name)


def deck_text():
    with open(DECK, encoding="utf-8") as handle:
        return handle.read()


def spice(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


LIMIT_DBM = row_minimum("iip3")
LEVEL_DBM = float(re.search(r"^\.param pin=(\S+)$", deck_text(), re.M)[1])
LO_HZ     = 1 / spice(re.search(r"^\.param period=(\S+)", deck_text(), re.M)[1])
TONES_HZ  = sorted({float(frequency) for frequency in
                    re.findall(r"^v\w+ .* sin\(0 \S+ (\S+)\)$", deck_text(), re.M)})
WINDOW_S  = {spice(stop) - spice(start) for stop, start in
             re.findall(r"^\s*tran \S+ (\S+) (\S+)", deck_text(), re.M)}.pop()
WINDOW    = round(WINDOW_S / STEP)

TONE_LOW_HZ, TONE_HIGH_HZ = (tone - LO_HZ for tone in TONES_HZ)
IM3_LOW_HZ  = 2 * TONE_LOW_HZ - TONE_HIGH_HZ
IM3_HIGH_HZ = 2 * TONE_HIGH_HZ - TONE_LOW_HZ
IM5_LOW_HZ  = 3 * TONE_LOW_HZ - 2 * TONE_HIGH_HZ
IM5_HIGH_HZ = 3 * TONE_HIGH_HZ - 2 * TONE_LOW_HZ

# ----------------------------------------------------------------------
# Hand formulas
# ----------------------------------------------------------------------


def volts(dbm):
    """Peak amplitude (V) of a tone of dbm into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50 * 1e-3))


def hand_iip3(a1, a3):
    """IIP3 (dBm) of a1 x + a3 x^3, where the tone amplitude is sqrt(4/3 |a1/a3|)."""
    return dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def compressive_a3(iip3, a1):
    return -4 / 3 * a1 / volts(iip3) ** 2


def im3_dbc(power, iip3):
    """Input-referred IM3 over the tone (dBc) at power for a given IIP3."""
    return 2 * (power - iip3)


def iip3_of(power, dbc):
    return power - dbc / 2


# ----------------------------------------------------------------------
# Traces in the data contract
# ----------------------------------------------------------------------


def times():
    return (np.arange(LEAD + WINDOW) - LEAD) * STEP


def wave(frequency, amplitude, phase, quadrature):
    shift = -math.pi / 2 if quadrature else 0.0
    return amplitude * np.cos(2 * math.pi * frequency * times() + phase + shift)


def two_tone(power, quadrature=False, high_hz=None):
    amplitude = volts(power)
    return (wave(TONE_LOW_HZ, amplitude, 0.0, quadrature)
            + wave(high_hz or TONE_HIGH_HZ, amplitude, 0.7, quadrature))


def polynomial(x, a1, a3, a5=0.0):
    return a1 * x + a3 * x ** 3 + a5 * x ** 5


def synthetic(power, im3=(-60.0, -60.0), im5=(-200.0, -200.0), gains_db=(20.0, 18.0),
              quadrature=False, tone_db=(0.0, 0.0), high_hz=None):
    """Tones at power and products of the given input-referred dBc (low
    side first), through an IF gain that is a straight line in dB through
    gains_db at the two tones. tone_db moves each tone from its level and
    high_hz moves the farther tone."""
    slope = (gains_db[1] - gains_db[0]) / (TONE_HIGH_HZ - TONE_LOW_HZ)

    def gain(frequency):
        return 10 ** ((gains_db[0] + slope * (frequency - TONE_LOW_HZ)) / 20)

    amplitude = volts(power)
    parts = [(TONE_LOW_HZ, amplitude * 10 ** (tone_db[0] / 20), 0.0),
             (high_hz or TONE_HIGH_HZ, amplitude * 10 ** (tone_db[1] / 20), 0.7),
             (IM3_LOW_HZ, amplitude * 10 ** (im3[0] / 20), 1.1),
             (IM3_HIGH_HZ, amplitude * 10 ** (im3[1] / 20), 2.3),
             (IM5_LOW_HZ, amplitude * 10 ** (im5[0] / 20), 0.4),
             (IM5_HIGH_HZ, amplitude * 10 ** (im5[1] / 20), 1.9)]
    return sum(gain(frequency) * wave(frequency, size, phase, quadrature)
               for frequency, size, phase in parts)


def write(folder, columns, time=None, name="iip3.dat"):
    """A trace as ngspice's wrdata writes it, columns in order."""
    time = times() if time is None else time
    names = ["time", *columns]
    path = os.path.join(str(folder), name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")
    return path


def write_polynomial(folder, a1, a3, a5=0.0, power=LEVEL_DBM):
    return write(folder, {"if_i": polynomial(two_tone(power), a1, a3, a5),
                          "if_q": polynomial(two_tone(power, True), a1, a3, a5)})


def write_paths(folder, power=LEVEL_DBM, **each):
    """Synthetic traces, one set of synthetic() arguments for all paths or per path."""
    per_path = {path: each.pop(path, {}) for path in PATHS}
    return write(folder, {path: synthetic(power, quadrature=path == "if_q",
                                          **{**each, **per_path[path]})
                          for path in PATHS})


# ----------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------


# A stand-in netlist, the setting its log prints and a band table of
# equal readings, so that each figure's band is zero unless a test says
STAND_IN    = ".subckt stand_in a b\nr1 a b 1k\n.ends stand_in\n"
GRID_STEP   = 1e-10
TOLERANCE   = 1e-4
READINGS    = iip3_post.bands.READINGS


def band_inputs(folder, log=None, netlist=STAND_IN):
    """The netlist and log that signoff leaves in a run folder."""
    log = log if log is not None else (f"grid_step = {GRID_STEP:e}\n"
                                       f"tolerance = {TOLERANCE:e}\n")
    for name, text in (("cells.spice", netlist), ("run.log", log)):
        path = os.path.join(str(folder), name)
        if not os.path.exists(path):
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(text)


def band_table(folder, readings=None, corner="tt", netlist=STAND_IN, step=GRID_STEP,
               reltol=TOLERANCE, name="bands.toml"):
    """A band table of one entry. readings maps (figure, path) to five values."""
    readings = readings or {}
    lines = ["[[band]]", f'netlist = "{iip3_post.bands.netlist_digest(netlist)}"',
             f'corner = "{corner}"', f"step = {step!r}", f"reltol = {reltol!r}"]
    for figure in ("iip3_dbm", "iip3_im3_dbm"):
        for path in PATHS:
            values = readings.get((figure, path), (0.0,) * 5)
            pairs = ", ".join(f'"{reading}" = {value!r}' for reading, value in
                              zip(READINGS, values))
            lines.append(f"{figure}.{path} = {{ {pairs} }}")
    path = os.path.join(str(folder), name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run(*arguments, folder=None, cwd=ROOT, signoff_dir=None, bands=None, corner="tt",
        inputs=True):
    environ = {key: value for key, value in os.environ.items()
               if key not in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
    if signoff_dir is not None:
        environ["SIGNOFF_DIR"] = str(signoff_dir)
    if corner is not None:
        environ["SIGNOFF_CORNER"] = corner
    place = folder if folder is not None else signoff_dir if signoff_dir is not None else cwd
    if inputs and os.path.isdir(str(place)) and str(place) != ROOT:
        band_inputs(place)
        bands = bands or band_table(place, name="stand_in_bands.toml")
    command = [PYTHON, SCRIPT, *arguments]
    if bands is not None:
        command += ["--bands", str(bands)]
    if folder is not None:
        command += ["--folder", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=str(cwd),
                          env=environ, timeout=120)


def figures(result):
    """The name = number lines of stdout, in order."""
    assert result.returncode == 0, result.stderr
    pairs = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


def printed(result, name="iip3_dbm"):
    return [value for key, value in figures(result) if key == name]


# ----------------------------------------------------------------------
# Polynomials in numpy against the hand formula
# ----------------------------------------------------------------------


@pytest.mark.parametrize("a3", [-30.0, 30.0], ids=["compressive", "expansive"])
def test_cubic_against_hand(tmp_path, a3):
    # a1 = 10 and |a3| = 30 give an amplitude of sqrt(4/9) V, +6.48 dBm.
    # A cubic makes no IM5, so the bound reads as IM3 alone.
    a1 = 10.0
    expected = hand_iip3(a1, a3)
    write_polynomial(tmp_path, a1, a3)
    result = run(folder=tmp_path)
    assert printed(result) == pytest.approx([expected] * 2, abs=HAND_DB)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([expected] * 2, abs=HAND_DB)
    assert printed(result, "im3_dbc") == pytest.approx(
        [im3_dbc(LEVEL_DBM, expected)] * 2, abs=2 * HAND_DB)


def test_quintic_against_hand(tmp_path):
    # The two-tone IM3 amplitude is (3/4) a3 A^3 + (25/8) a5 A^5 and the
    # IM5 amplitude (5/8) a5 A^5. With a3 and a5 of one sign the bound
    # counts the fifth order twice and reads lower than IM3 alone.
    a1, a3, a5 = 10.0, -30.0, -4000.0
    write_polynomial(tmp_path, a1, a3, a5)
    result = run(folder=tmp_path)
    amplitude = volts(LEVEL_DBM)
    im3 = abs(0.75 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5) / a1
    im5 = abs(5 / 8 * a5 * amplitude ** 5) / a1
    alone = LEVEL_DBM + (LEVEL_DBM - dbm(im3)) / 2
    bound = LEVEL_DBM + (LEVEL_DBM - dbm(im3 + 5 * im5)) / 2
    assert alone < hand_iip3(a1, a3) - 0.3
    assert bound < alone - 0.3
    assert printed(result, "iip3_im3_dbm") == pytest.approx([alone] * 2, abs=HAND_DB)
    assert printed(result) == pytest.approx([bound] * 2, abs=HAND_DB)
    assert printed(result, "im5_dbc") == pytest.approx(
        [20 * math.log10(im5 / amplitude)] * 2, abs=HAND_DB)


def test_fifth_order_null_at_the_level(tmp_path):
    # DR-21, DR-33. An opposing a5 of 0.99 times -(6/25) a3 / A^2 leaves
    # 1 % of the a3-alone IM3 at the bench's level, so IM3 alone reads
    # 20 dB high. The bound adds five times IM5, 0.99 of the a3 term, and
    # must not read above the a3-alone figure.
    a1 = 10.0
    a3 = compressive_a3(LIMIT_DBM + 2.0, a1)
    a5 = -0.99 * 6 / 25 * a3 / volts(LEVEL_DBM) ** 2
    alone = hand_iip3(a1, a3)
    write_polynomial(tmp_path, a1, a3, a5)
    result = run(folder=tmp_path)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([alone + 20.0] * 2, abs=HAND_DB)
    for value in printed(result):
        assert alone - HAND_DB <= value <= alone + 0.01


@pytest.mark.parametrize("iip3, passes", [(LIMIT_DBM - 0.1, False), (LIMIT_DBM + 0.1, True)],
                         ids=["just_under_the_row", "just_over_the_row"])
def test_just_past_the_row(tmp_path, iip3, passes):
    write_polynomial(tmp_path, 10.0, compressive_a3(iip3, 10.0))
    for value in printed(run(folder=tmp_path)):
        assert value == pytest.approx(iip3, abs=0.05)
        assert (value >= LIMIT_DBM) is passes


# ----------------------------------------------------------------------
# Sides, paths and the bound
# ----------------------------------------------------------------------


@pytest.mark.parametrize("im3", [(-54.0, -58.0), (-58.0, -54.0)],
                         ids=["70_kHz_stronger", "160_kHz_stronger"])
def test_stronger_im3_side_sets_the_figure(tmp_path, im3):
    # DR-5. -54 dBc at -25 dBm gives +2 dBm, where -58 dBc would pass at +4 dBm.
    write_paths(tmp_path, im3=im3)
    result = run(folder=tmp_path)
    expected = iip3_of(LEVEL_DBM, -54.0)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([expected] * 2, abs=0.01)
    assert printed(result) == pytest.approx([expected] * 2, abs=0.01)
    assert printed(result, "im3_dbc") == pytest.approx([-54.0, -54.0], abs=0.01)


@pytest.mark.parametrize("im5", [(-60.0, -80.0), (-80.0, -60.0)],
                         ids=["40_kHz_stronger", "190_kHz_stronger"])
def test_stronger_bound_side_sets_the_figure(tmp_path, im5):
    # Equal IM3 of -60 dBc on both sides. The side with IM5 at -60 dBc
    # bounds its IM3 at six times -60 dBc, 15.6 dB more, and the other at
    # 1.5 times, 3.5 dB more. IM3 alone does not see the difference.
    write_paths(tmp_path, im3=(-60.0, -60.0), im5=im5)
    result = run(folder=tmp_path)
    worse = -60.0 + 20 * math.log10(1 + 5 * 10 ** ((-60.0 + 60.0) / 20))
    assert printed(result) == pytest.approx([iip3_of(LEVEL_DBM, worse)] * 2, abs=0.01)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([iip3_of(LEVEL_DBM, -60.0)] * 2,
                                                            abs=0.01)
    assert printed(result, "im5_dbc") == pytest.approx([-60.0, -60.0], abs=0.01)


def test_bound_pairs_each_im3_with_its_own_neighbour(tmp_path):
    # IM3 of -54 dBc at 70 kHz with no IM5 beside it, -60 dBc at 160 kHz
    # with IM5 of -70 dBc at 190 kHz: 1 + 5 x 10^(-10/20) = 2.58 takes the
    # 160 kHz side to -51.8 dBc, past the 70 kHz side.
    write_paths(tmp_path, im3=(-54.0, -60.0), im5=(-200.0, -70.0))
    result = run(folder=tmp_path)
    high = -60.0 + 20 * math.log10(1 + 5 * 10 ** (-10 / 20))
    assert printed(result) == pytest.approx([iip3_of(LEVEL_DBM, high)] * 2, abs=0.01)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([iip3_of(LEVEL_DBM, -54.0)] * 2,
                                                            abs=0.01)


@pytest.mark.parametrize("gains_db", [(20.0, 17.5), (17.5, 20.0), (20.0, 20.0)],
                         ids=["falling", "rising", "flat"])
def test_each_product_through_its_own_gain(tmp_path, gains_db):
    # A tilt between the tones moves 70 and 160 kHz one tone spacing
    # further out, and 40 and 190 kHz two, so a product referred through
    # the nearer tone's gain reads off by a part of the tilt.
    write_paths(tmp_path, im3=(-60.0, -60.0), im5=(-70.0, -70.0), gains_db=gains_db)
    result = run(folder=tmp_path)
    bound = -60.0 + 20 * math.log10(1 + 5 * 10 ** (-10 / 20))
    assert printed(result, "iip3_im3_dbm") == pytest.approx([iip3_of(LEVEL_DBM, -60.0)] * 2,
                                                            abs=0.01)
    assert printed(result) == pytest.approx([iip3_of(LEVEL_DBM, bound)] * 2, abs=0.01)


@pytest.mark.parametrize("worse", ["if_i", "if_q"])
def test_each_path_prints_its_own(tmp_path, worse):
    better = "if_q" if worse == "if_i" else "if_i"
    write_paths(tmp_path, **{worse: {"im3": (-56.0, -58.0)}, better: {"im3": (-62.0, -61.0)}})
    result = run(folder=tmp_path)
    expected = {worse: iip3_of(LEVEL_DBM, -56.0), better: iip3_of(LEVEL_DBM, -61.0)}
    assert printed(result) == pytest.approx([expected[path] for path in PATHS], abs=0.01)


def test_paths_print_in_the_order_given(tmp_path):
    write_paths(tmp_path, if_i={"im3": (-56.0, -56.0)}, if_q={"im3": (-62.0, -62.0)})
    result = run("--paths", "if_q", "if_i", folder=tmp_path)
    assert printed(result) == pytest.approx([iip3_of(LEVEL_DBM, -62.0),
                                             iip3_of(LEVEL_DBM, -56.0)], abs=0.01)


@pytest.mark.parametrize("arguments", [
    ["--tones", "100.13e6", "100.1e6"],
    ["--lo", "100.23e6", "--tones", "100.1e6", "100.13e6"],
], ids=["tones_swapped", "tones_below_lo"])
def test_tone_order_and_side_of_the_lo(tmp_path, arguments):
    # Below a 100.23 MHz LO, 100.13 MHz is the tone at 100 kHz.
    write_paths(tmp_path, im3=(-54.0, -58.0))
    assert printed(run(*arguments, folder=tmp_path)) == pytest.approx(
        [iip3_of(LEVEL_DBM, -54.0)] * 2, abs=0.01)


# ----------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------


def test_swing_against_hand(tmp_path):
    # Both tones start in phase at the window's first sample and the
    # products are 80 dB down, so the peak is twice the tone amplitude
    # times its gain, 2 x 17.8 mV x 10 = 0.356 V at -25 dBm and 20 dB.
    amplitude = volts(LEVEL_DBM)
    trace = sum(10 * wave(frequency, size, 0.0, False) for frequency, size in
                ((TONE_LOW_HZ, amplitude), (TONE_HIGH_HZ, amplitude),
                 (IM3_LOW_HZ, amplitude * 1e-4), (IM3_HIGH_HZ, amplitude * 1e-4)))
    write(tmp_path, {"if_i": trace, "if_q": 0.5 * trace})
    result = run(folder=tmp_path)
    expected = 2 * amplitude * 10
    assert printed(result, "swing_v") == pytest.approx([expected, expected / 2], rel=1e-3)


# ----------------------------------------------------------------------
# Lost tones
# ----------------------------------------------------------------------


@pytest.mark.parametrize("change, tone", [
    ({"high_hz": TONE_HIGH_HZ + 10e3}, TONES_HZ[1]),
    ({"tone_db": (0.0, -40.0)}, TONES_HZ[1]),
    ({"tone_db": (-40.0, 0.0)}, TONES_HZ[0]),
    ({"tone_db": (0.0, -3.01)}, TONES_HZ[1]),
    ({"tone_db": (-3.01, 0.0)}, TONES_HZ[0]),
], ids=["second_tone_10_kHz_off", "second_tone_40_dB_low", "first_tone_40_dB_low",
        "second_tone_3_dB_low", "first_tone_3_dB_low"])
def test_lost_tone_fails_naming_it(tmp_path, change, tone):
    # A flat gain puts the whole change on the tone itself
    write_paths(tmp_path, gains_db=(20.0, 20.0), **change)
    result = run(folder=tmp_path)
    assert result.returncode == 1
    assert f"the tone at {tone / 1e6:.6g} MHz" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("tone_db", [(0.0, -2.9), (-2.9, 0.0)], ids=["second", "first"])
def test_tone_just_inside_the_spread_reads(tmp_path, tone_db):
    write_paths(tmp_path, gains_db=(20.0, 20.0), tone_db=tone_db)
    assert len(printed(run(folder=tmp_path))) == 2


# ----------------------------------------------------------------------
# The bench deck
# ----------------------------------------------------------------------


def test_defaults_are_the_bench_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    arguments = iip3_post.arguments_of([])
    assert arguments.corner == "ss_hot"
    assert (arguments.netlist, arguments.log) == ("/run/cells.spice", "/run/run.log")
    assert arguments.bands == os.path.join(ROOT, "blocks", "mixer", "benches", "iip3_bands.toml")
    assert arguments.level == LEVEL_DBM
    assert arguments.lo == pytest.approx(LO_HZ, rel=1e-12)
    assert arguments.tones == pytest.approx(TONES_HZ, rel=1e-12)
    assert arguments.window == pytest.approx(WINDOW_S, rel=1e-12)
    assert arguments.paths == list(PATHS)
    assert arguments.plan.frequencies == pytest.approx(
        (TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ, IM5_LOW_HZ, IM5_HIGH_HZ), rel=1e-6)


def moved_deck(folder, old, new, count=-1):
    path = os.path.join(str(folder), "iip3.sp")
    text = deck_text()
    assert text.count(old) >= 1
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text.replace(old, new, count))
    return path


def test_moved_tone_in_the_deck_is_followed(tmp_path):
    # The second tone moved to 100.14 MHz puts IM3 at 60 and 180 kHz,
    # and the script reads them there rather than at 70 and 160 kHz.
    deck = moved_deck(tmp_path, "100.13e6", "100.14e6")
    write(tmp_path, {path: synthetic(LEVEL_DBM, quadrature=path == "if_q", high_hz=140e3)
                     for path in PATHS})
    result = run("--deck", deck, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "60 and 180 kHz" in result.stderr


def test_moved_tone_against_the_plan_fails(tmp_path):
    # The case that printed -219.43 dBm: a trace of a deck whose second
    # tone moved to 100.14 MHz, read with the bench's plan.
    write(tmp_path, {path: synthetic(LEVEL_DBM, quadrature=path == "if_q", high_hz=140e3)
                     for path in PATHS})
    result = run(folder=tmp_path)
    assert result.returncode == 1
    assert f"the tone at {TONES_HZ[1] / 1e6:.6g} MHz" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("old, new, reason", [
    (".param pin=-25", "* no level", ".param pin is given 0 times"),
    (".param pin=-25", ".param pin=-25\n.param pin=-28", ".param pin is given 2 times"),
    (".param period=10n", ".param period=ten", "'ten' is not a SPICE number"),
    ("v2n   t_n   v_cm  sin(0 {-a/2} 100.13e6)",
     "v2n   t_n   v_cm  sin(0 {-a/2} 100.13e6)\nv3n   t_n   v_cm  sin(0 {-a/2} 100.2e6)",
     "hold 3 tone frequencies"),
    ("tran 0.2n 105u 5u 0.1n", "tran 0.2n 105u 5u 0.1n\ntran 0.2n 105u 6u 0.1n",
     "give 2 windows"),
], ids=["no_level", "two_levels", "garbled_period", "third_tone", "two_windows"])
def test_garbled_deck_fails(tmp_path, old, new, reason):
    write_paths(tmp_path)
    result = run("--deck", moved_deck(tmp_path, old, new, 1), folder=tmp_path)
    assert result.returncode == 2
    assert reason in result.stderr
    assert result.stdout == ""


def test_missing_deck_fails(tmp_path):
    write_paths(tmp_path)
    result = run("--deck", str(tmp_path / "absent.sp"), folder=tmp_path)
    assert result.returncode == 2
    assert "cannot read the deck" in result.stderr


def test_given_values_need_no_deck(tmp_path):
    write_paths(tmp_path, im3=(-54.0, -58.0))
    result = run("--deck", str(tmp_path / "absent.sp"), "--level", f"{LEVEL_DBM:g}",
                 "--lo", f"{LO_HZ:g}", "--tones", *(f"{tone:g}" for tone in TONES_HZ),
                 "--window", f"{WINDOW_S:g}", folder=tmp_path)
    assert printed(result) == pytest.approx([iip3_of(LEVEL_DBM, -54.0)] * 2, abs=0.01)


def first_after(values, moment):
    return values[values > moment][0]


def test_bench_gates_hold_the_envelope(tmp_path):
    # Gate order I+, Q+, I-, Q-, each rising 2.5 ns after the one before,
    # 2.34 ns between 50 % crossings, a gap of 160 ps to the next phase
    # and 160 ps from 10 to 90 % on both edges. Edges are read in the
    # second period.
    time, gates = gate_waveforms(tmp_path, deck_text())
    start = 9e-9
    rises = [first_after(crossings(time, gate, 0.9, True), start) for gate in gates]
    assert np.diff(rises) == pytest.approx([2.5e-9] * 3, abs=1e-12)
    for rise, gate in zip(rises, gates):
        fall = first_after(crossings(time, gate, 0.9, False), rise)
        assert fall - rise == pytest.approx(2.34e-9, abs=1e-12)
    gate = gates[0]
    low = first_after(crossings(time, gate, 0.18, True), start)
    high = first_after(crossings(time, gate, 1.62, True), low)
    assert high - low == pytest.approx(160e-12, abs=1e-12)
    high = first_after(crossings(time, gate, 1.62, False), start)
    low = first_after(crossings(time, gate, 0.18, False), high)
    assert low - high == pytest.approx(160e-12, abs=1e-12)
    assert max(gate) == pytest.approx(1.8, abs=1e-6) and min(gate) > -1e-9


# ----------------------------------------------------------------------
# Command line and folders
# ----------------------------------------------------------------------


def test_output_lines(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0)
    result = run(folder=tmp_path)
    names = [name for name, _ in figures(result)]
    assert names == ["iip3_dbm", "iip3_im3_dbm", "iip3_band_db", "iip3_im3_band_db",
                     "iip3_guarded_dbm", "iip3_im3_guarded_dbm", "im3_dbc", "im5_dbc",
                     "swing_v"] * 2
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in result.stdout.splitlines())


def test_level_given_replaces_the_deck(tmp_path):
    write_polynomial(tmp_path, 10.0, compressive_a3(5.0, 10.0), power=-40.0)
    result = run("--level", "-40", folder=tmp_path)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([5.0, 5.0], abs=HAND_DB)


def test_trace_name_given(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0)
    shutil.move(str(tmp_path / "iip3.dat"), str(tmp_path / "other.dat"))
    assert len(printed(run("--trace", "other.dat", folder=tmp_path))) == 2


def test_folder_from_signoff_dir(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0)
    assert len(printed(run(signoff_dir=tmp_path))) == 2


def test_folder_from_current_folder(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0)
    assert len(printed(run(cwd=tmp_path))) == 2


def test_folder_argument_over_signoff_dir(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0)
    assert len(printed(run(folder=tmp_path, signoff_dir=tmp_path / "absent"))) == 2


# ----------------------------------------------------------------------
# Bands of the run's setting
# ----------------------------------------------------------------------

# Unequal bands on the two paths and figures, larger on I for IM3 and on
# Q for the bound, so that a path reading the other's band is seen
BANDED = {("iip3_im3_dbm", "if_i"): (10.0, 10.5, 9.7, 10.2, 10.1),     # 0.8 dB
          ("iip3_im3_dbm", "if_q"): (10.0, 10.1, 9.9, 10.0, 10.0),     # 0.2 dB
          ("iip3_dbm", "if_i"):     (8.0, 8.3, 8.0, 8.0, 8.0),         # 0.3 dB
          ("iip3_dbm", "if_q"):     (8.0, 7.0, 8.5, 8.0, 8.0)}         # 1.5 dB


def test_guarded_figures_against_hand(tmp_path):
    write_paths(tmp_path, im3=(-54.0, -58.0))
    result = run(folder=tmp_path, bands=band_table(tmp_path, BANDED))
    reading = iip3_of(LEVEL_DBM, -54.0)
    assert printed(result, "iip3_im3_band_db") == pytest.approx([0.8, 0.2], abs=1e-9)
    assert printed(result, "iip3_band_db") == pytest.approx([0.3, 1.5], abs=1e-9)
    assert printed(result, "iip3_im3_guarded_dbm") == pytest.approx(
        [reading - 0.8, reading - 0.2], abs=0.01)
    guarded = [value - band for value, band in
               zip(printed(result, "iip3_dbm"), (0.3, 1.5))]
    assert printed(result, "iip3_guarded_dbm") == pytest.approx(guarded, abs=0.002)


def test_band_from_signoff_environment(tmp_path):
    # signoff names the netlist and the corner, and the log lies in the folder
    write_polynomial(tmp_path, 10.0, -30.0)
    (tmp_path / "other").mkdir()
    netlist = tmp_path / "other" / "netlist.spice"
    netlist.write_text(".SUBCKT Stand_In a b\n* comment\nR1 a   b 1k\n.ENDS Stand_In\n")
    bands = band_table(tmp_path, BANDED, corner="ff_cold")
    environ = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environ |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_CORNER": "ff_cold"}
    band_inputs(tmp_path)
    result = subprocess.run([PYTHON, SCRIPT, "--bands", bands], capture_output=True,
                            text=True, cwd=ROOT, env=environ, timeout=120)
    assert printed(result, "iip3_im3_band_db") == pytest.approx([0.8, 0.2], abs=1e-9)


@pytest.mark.parametrize("factor, passes", [(1 + 0.5e-6, True), (1 + 2e-6, False)],
                         ids=["inside", "past"])
def test_setting_just_past_the_entry(tmp_path, factor, passes):
    write_polynomial(tmp_path, 10.0, -30.0)
    result = run(folder=tmp_path, bands=band_table(tmp_path, step=GRID_STEP * factor))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "no band is known for netlist" in result.stderr and result.stdout == ""


def other_entry(folder, change):
    table = band_table(folder)
    with open(table, encoding="utf-8") as handle:
        text = handle.read()
    with open(table, "w", encoding="utf-8") as handle:
        handle.write(change(text))
    return table


BAND_FAILING = [
    ("netlist_missing", "cannot read the netlist",
     lambda folder: (folder / "cells.spice").unlink()),
    ("netlist_without_subcircuit", "holds no subcircuit",
     lambda folder: (folder / "cells.spice").write_text("r1 a b 1k\n")),
    ("netlist_changed", "no band is known for netlist",
     lambda folder: (folder / "cells.spice").write_text(STAND_IN.replace("1k", "2k"))),
    ("log_missing", "cannot read the log", lambda folder: (folder / "run.log").unlink()),
    ("log_without_tolerance", "tolerance is printed 0 times",
     lambda folder: (folder / "run.log").write_text(f"grid_step = {GRID_STEP:e}\n")),
    ("log_step_twice", "grid_step is printed 2 times",
     lambda folder: (folder / "run.log").write_text(
         f"grid_step = {GRID_STEP:e}\ngrid_step = {GRID_STEP:e}\ntolerance = 1e-4\n")),
    ("log_step_garbled", "grid_step = 1e-10x is not a number",
     lambda folder: (folder / "run.log").write_text("grid_step = 1e-10x\ntolerance = 1e-4\n")),
    ("log_step_nan", "grid_step = nan is not a positive number",
     lambda folder: (folder / "run.log").write_text("grid_step = nan\ntolerance = 1e-4\n")),
]


@pytest.mark.parametrize("name, reason, change", BAND_FAILING,
                         ids=[each[0] for each in BAND_FAILING])
def test_run_inputs_of_the_band_that_fail(tmp_path, name, reason, change):
    good(tmp_path)
    band_inputs(tmp_path)
    change(tmp_path)
    result = run(folder=tmp_path, bands=band_table(tmp_path), inputs=False)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


TABLE_FAILING = [
    ("table_missing", "cannot read the band table",
     lambda folder: str(folder / "absent.toml")),
    ("table_garbled", "cannot read the band table",
     lambda folder: other_entry(folder, lambda text: text.replace("[[band]]", "[[band"))),
    ("table_empty", "holds no [[band]] entry",
     lambda folder: other_entry(folder, lambda text: "")),
    ("other_corner", "no band is known for netlist",
     lambda folder: band_table(folder, corner="ss_hot")),
    ("other_reltol", "no band is known for netlist",
     lambda folder: band_table(folder, reltol=TOLERANCE / 3)),
    ("entry_twice", "2 bands are given",
     lambda folder: other_entry(folder, lambda text: text + text)),
    ("entry_without_corner", "band entry 1 is garbled",
     lambda folder: other_entry(folder, lambda text: text.replace('corner = "tt"\n', ""))),
    ("path_without_readings", "has no readings of iip3_im3_dbm on if_q",
     lambda folder: other_entry(folder, lambda text: "\n".join(
         line for line in text.splitlines() if not line.startswith("iip3_im3_dbm.if_q")))),
    ("reading_missing", "the reading step/9 is missing",
     lambda folder: other_entry(folder, lambda text: text.replace('"step/9" = 0.0, ', "", 1))),
    ("reading_unparsed", "the reading own is not a number: '+8.1x'",
     lambda folder: other_entry(folder, lambda text: text.replace(
         '"own" = 0.0', '"own" = "+8.1x"', 1))),
]


@pytest.mark.parametrize("name, reason, table", TABLE_FAILING,
                         ids=[each[0] for each in TABLE_FAILING])
def test_band_tables_that_fail(tmp_path, name, reason, table):
    good(tmp_path)
    band_inputs(tmp_path)
    result = run(folder=tmp_path, bands=table(tmp_path))
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


def test_no_corner_fails(tmp_path):
    good(tmp_path)
    result = run(folder=tmp_path, corner=None)
    assert result.returncode == 2
    assert "no corner is given" in result.stderr
    assert result.stdout == ""


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------


def good(folder):
    return write_polynomial(folder, 10.0, -30.0)


def rewrite(path, change):
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(change(lines)) + "\n")


def replace_value(lines, row, column, text):
    values = lines[row].split()
    values[column] = text
    return lines[:row] + ["  ".join(values)] + lines[row + 1:]


def empty(folder):
    with open(good(folder), "w", encoding="utf-8"):
        pass


def garbled_bytes(folder):
    with open(good(folder), "wb") as handle:
        handle.write(bytes(range(256)) * 8)


def dead_q_path(folder):
    write(folder, {"if_i": two_tone(LEVEL_DBM), "if_q": np.zeros(LEAD + WINDOW)})


def zero_im3_bin(folder):
    # A 64-sample window puts 160 kHz on bin 16, a quarter of the window,
    # where the DFT weights are exactly 1, -i, -1 and i. Integer samples
    # whose sums over each fourth sample are equal make that bin exactly
    # zero while the tones and the 70 kHz product stay.
    count = 64
    index = np.arange(count)
    x = np.round(1000 * (np.cos(2 * np.pi * 10 * index / count)
                         + np.cos(2 * np.pi * 13 * index / count + 0.7))
                 + 20 * np.cos(2 * np.pi * 7 * index / count + 0.3))
    sums = [x[phase::4].sum() for phase in range(4)]
    x[2] += sums[0] - sums[2]
    x[3] += sums[1] - sums[3]
    spectrum = np.fft.rfft(x)
    assert spectrum[16] == 0 and min(abs(spectrum[[7, 10, 13]])) > 100
    samples = np.concatenate([x[-16:], x])
    time = (np.arange(len(samples)) - 16) * WINDOW_S / count
    write(folder, {"if_i": samples, "if_q": samples}, time=time)


def failing(name, reason, prepare, *arguments):
    return pytest.param(prepare, arguments, reason, id=name)


FAILING = [
    failing("missing_file", "No such file",
            lambda folder: os.remove(good(folder))),
    failing("empty_file", "is empty", empty),
    failing("header_only", "holds no samples",
            lambda folder: rewrite(good(folder), lambda lines: lines[:1])),
    failing("garbled_bytes", "cannot read", garbled_bytes),
    failing("short_row", "garbled",
            lambda folder: rewrite(good(folder), lambda lines: replace_value(
                lines, 500, 2, ""))),
    failing("header_without_column", "no column if_q",
            lambda folder: rewrite(good(folder), lambda lines: [
                " time            if_i            v(if_q)"] + lines[1:])),
    failing("header_without_time", "does not start with time",
            lambda folder: rewrite(good(folder), lambda lines: [
                " t               if_i            if_q"] + lines[1:])),
    failing("header_missing", "does not start with time",
            lambda folder: rewrite(good(folder), lambda lines: lines[1:])),
    failing("non_numeric_value", "garbled",
            lambda folder: rewrite(good(folder), lambda lines: replace_value(
                lines, 700, 1, "0.5x"))),
    failing("nan_value", "if_q is nan",
            lambda folder: rewrite(good(folder), lambda lines: replace_value(
                lines, len(lines) - 1, 2, "nan"))),
    failing("uneven_step", "not uniform",
            lambda folder: rewrite(good(folder), lambda lines: replace_value(
                lines, 600, 0, f"{(599 - LEAD + 0.3) * STEP:.8e}"))),
    failing("window_longer_than_data", "the trace holds 800",
            lambda folder: rewrite(good(folder), lambda lines: lines[:1] + lines[-800:])),
    failing("window_not_whole_samples", "not a whole number",
            good, "--window", "100.05e-6"),
    failing("tone_not_coherent", "135000 Hz makes 13.5",
            good, "--tones", "100.1e6", "100.135e6"),
    failing("window_not_coherent", "100000 Hz makes 9.5",
            good, "--window", "95e-6"),
    failing("above_half_sample_rate", "half the sample rate",
            good, "--tones", "105e6", "105.3e6"),
    failing("im3_bin_zero", "IM3 bin at 160000 Hz reads exactly zero",
            zero_im3_bin),
    failing("dead_path", "tone bin at 100000 Hz reads exactly zero", dead_q_path),
]


@pytest.mark.parametrize("prepare, arguments, reason", FAILING)
def test_input_that_cannot_run_fails(tmp_path, prepare, arguments, reason):
    prepare(tmp_path)
    result = run(*arguments, folder=tmp_path)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [
    ["--level", "loud"],
    ["--level", "nan"],
    ["--tones", "100.1e6"],
    ["--tones", "100.1e6", "100.1e6"],
    ["--tones", "100e6", "100.13e6"],
    ["--tones", "100.1e6", "100.2e6"],
    ["--tones", "99.9e6", "100.1e6"],
    ["--tones", "100.1e6", "100.15e6"],
    ["--lo", "0"],
    ["--lo", "inf"],
    ["--window", "0"],
    ["--window", "-100e-6"],
    ["--paths"],
    ["--paths", "if_i", "if_i"],
    ["--paths", "time", "if_i"],
    ["--band", "fm"],
], ids=lambda arguments: " ".join(arguments))
def test_bad_argument_fails(tmp_path, arguments):
    good(tmp_path)
    result = run(*arguments, folder=tmp_path)
    assert result.returncode == 2
    assert "iip3_post.py: error" in result.stderr
    assert result.stdout == ""


# ----------------------------------------------------------------------
# Second simulation in ngspice
# ----------------------------------------------------------------------


def simulate(folder, deck):
    """Run a deck of tests/cases/iip3 in folder, one thread, no kit."""
    result = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], capture_output=True,
                            text=True, cwd=str(folder), timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def deck_parameter(deck, name):
    with open(os.path.join(CASES, deck), encoding="utf-8") as handle:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)$", handle.read(), re.MULTILINE)
    return float(match.group(1))


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("cubic_gm"), "cubic_gm.sp")


@pytest.fixture(scope="module")
def linear_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("linear_gm"), "linear_gm.sp")


@pytest.mark.parametrize("trace, level", [("iip3_m25.dat", "-25"), ("iip3_m37.dat", "-37")])
def test_ngspice_cubic_gm_against_hand(cubic_run, trace, level):
    # IIP3 is referred to the Gm input, so the conversion gain drops out.
    # The switch fundamental 2 sqrt(2) / pi of the 25 % waveform and Rf
    # scale the tones and the IM3 alike, and each side's own gain takes
    # out the TIA pole. What is left is sqrt(4/3 |a1/a3|), a tone of
    # 0.258 V or -1.76 dBm for a1 = 10 mS and a3 = -0.2 A/V^3.
    expected = hand_iip3(deck_parameter("cubic_gm.sp", "a1"),
                         deck_parameter("cubic_gm.sp", "a3"))
    result = run("--deck", os.path.join(CASES, "cubic_gm.sp"), "--trace", trace,
                 "--level", level, folder=cubic_run)
    assert printed(result, "iip3_im3_dbm") == pytest.approx([expected] * 2, abs=HAND_DB)
    assert printed(result) == pytest.approx([expected] * 2, abs=HAND_DB)


def test_ngspice_linear_gm_false_im3(linear_run):
    # DR-7. An exactly linear switched mixer has no IM3 of its own, so the
    # stronger side shows the simulation's floor. With these switches I
    # and Q read -138 and -148 dBc at the deck's 0.3 ns step, and -101
    # and -118 dBc at 1 ns.
    result = run("--deck", os.path.join(CASES, "linear_gm.sp"), "--trace", "iip3_m37.dat",
                 folder=linear_run)
    for value in printed(result, "im3_dbc"):
        assert value < FALSE_IM3_DBC
