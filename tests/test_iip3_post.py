# ----------------------------------------------------------------------
# test_iip3_post.py   IIP3 post script against hand values and ngspice
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess

import numpy as np
import pytest

from scripts import PYTHON, ROOT, load

SCRIPT = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3_post.py")
CASES  = os.path.join(ROOT, "tests", "cases", "iip3")

iip3_post = load("iip3_post", SCRIPT)

LIMIT_DBM      = 3.0            # the mixer's iip3 row
HAND_DB        = 0.1            # allowed distance from a hand value
LEVELS         = {"m25": -25.0, "m37": -37.0}
PATHS          = ("if_i", "if_q")
STEP           = 100e-9         # s, numpy traces at 10 MHz
WINDOW         = 1000           # samples in 100 us
LEAD           = 200            # samples before the window
TONE_LOW_HZ    = 100e3
TONE_HIGH_HZ   = 130e3
IM3_LOW_HZ     = 70e3
IM3_HIGH_HZ    = 160e3
FALSE_IM3_DBC  = -96.0          # DR-7, linear switched mixer at a 0.3 ns step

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


# ----------------------------------------------------------------------
# Traces in the data contract
# ----------------------------------------------------------------------


def times():
    return (np.arange(LEAD + WINDOW) - LEAD) * STEP


def wave(frequency, amplitude, phase, quadrature):
    shift = -math.pi / 2 if quadrature else 0.0
    return amplitude * np.cos(2 * math.pi * frequency * times() + phase + shift)


def two_tone(power, quadrature=False):
    amplitude = volts(power)
    return (wave(TONE_LOW_HZ, amplitude, 0.0, quadrature)
            + wave(TONE_HIGH_HZ, amplitude, 0.7, quadrature))


def polynomial(x, a1, a3, a5=0.0):
    return a1 * x + a3 * x ** 3 + a5 * x ** 5


def synthetic(power, dbc_low, dbc_high, gains_db=(20.0, 17.0), quadrature=False):
    """Tones at power and IM3 products of dbc_low (70 kHz) and dbc_high
    (160 kHz), input-referred, through an IF gain that is a straight line
    in dB through gains_db at the two tones."""
    slope = (gains_db[1] - gains_db[0]) / (TONE_HIGH_HZ - TONE_LOW_HZ)

    def gain(frequency):
        return 10 ** ((gains_db[0] + slope * (frequency - TONE_LOW_HZ)) / 20)

    amplitude = volts(power)
    parts = [(TONE_LOW_HZ, amplitude, 0.0), (TONE_HIGH_HZ, amplitude, 0.7),
             (IM3_LOW_HZ, amplitude * 10 ** (dbc_low / 20), 1.1),
             (IM3_HIGH_HZ, amplitude * 10 ** (dbc_high / 20), 2.3)]
    return sum(gain(frequency) * wave(frequency, size, phase, quadrature)
               for frequency, size, phase in parts)


def write(folder, tag, columns, time=None):
    """iip3_TAG.dat as ngspice's wrdata writes it, columns in order."""
    time = times() if time is None else time
    names = ["time", *columns]
    path = os.path.join(str(folder), f"iip3_{tag}.dat")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")
    return path


def write_polynomial(folder, a1, a3, a5=0.0, levels=LEVELS):
    for tag, power in levels.items():
        write(folder, tag, {"if_i": polynomial(two_tone(power), a1, a3, a5),
                            "if_q": polynomial(two_tone(power, True), a1, a3, a5)})


def write_iip3(folder, iip3s):
    """Traces whose sides read the given IIP3s, {tag: {path: (low, high)}} in dBm."""
    for tag, paths in iip3s.items():
        power = LEVELS[tag]
        write(folder, tag, {path: synthetic(power, im3_dbc(power, low), im3_dbc(power, high),
                                            quadrature=path == "if_q")
                            for path, (low, high) in paths.items()})


def same_everywhere(low, high):
    return {path: (low, high) for path in PATHS}


# ----------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------


def run(*arguments, folder=None, cwd=ROOT, signoff_dir=None, supply=None):
    environ = {key: value for key, value in os.environ.items()
               if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if signoff_dir is not None:
        environ["SIGNOFF_DIR"] = str(signoff_dir)
    if supply is not None:
        environ["SIGNOFF_VDD"] = supply
    command = [PYTHON, SCRIPT, *arguments]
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
    # a1 = 10 and |a3| = 30 give an amplitude of sqrt(4/9) V, +6.48 dBm
    a1 = 10.0
    expected = hand_iip3(a1, a3)
    write_polynomial(tmp_path, a1, a3)
    result = run(folder=tmp_path)
    assert printed(result) == pytest.approx([expected] * 2, abs=HAND_DB)
    for tag, power in LEVELS.items():
        assert printed(result, f"iip3_{tag}_dbm") == pytest.approx([expected] * 2, abs=HAND_DB)
        assert printed(result, f"im3_{tag}_dbc") == pytest.approx(
            [im3_dbc(power, expected)] * 2, abs=2 * HAND_DB)


def test_quintic_against_hand(tmp_path):
    # The two-tone IM3 amplitude is (3/4) a3 A^3 + (25/8) a5 A^5. With a3
    # and a5 of one sign the fifth order adds 0.7 dB of IM3 at -25 dBm.
    a1, a3, a5 = 10.0, -30.0, -2000.0
    write_polynomial(tmp_path, a1, a3, a5)
    result = run(folder=tmp_path)
    expected = {}
    for tag, power in LEVELS.items():
        amplitude = volts(power)
        referred = abs(0.75 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5) / a1
        expected[tag] = power + (power - dbm(referred)) / 2
        assert printed(result, f"iip3_{tag}_dbm") == pytest.approx([expected[tag]] * 2,
                                                                   abs=HAND_DB)
    assert expected["m25"] < hand_iip3(a1, a3) - 0.3
    assert printed(result) == pytest.approx([min(expected.values())] * 2, abs=HAND_DB)


# ----------------------------------------------------------------------
# Sides, paths and levels
# ----------------------------------------------------------------------


@pytest.mark.parametrize("dbc_low, dbc_high", [(-54.0, -58.0), (-58.0, -54.0)],
                         ids=["70_kHz_stronger", "160_kHz_stronger"])
def test_stronger_side_sets_the_figure(tmp_path, dbc_low, dbc_high):
    # DR-5. -54 dBc at -25 dBm gives +2 dBm, where -58 dBc would pass at +4 dBm.
    write(tmp_path, "m25", {path: synthetic(-25.0, dbc_low, dbc_high, quadrature=path == "if_q")
                            for path in PATHS})
    write_iip3(tmp_path, {"m37": same_everywhere(10.0, 10.0)})
    result = run(folder=tmp_path)
    assert printed(result) == pytest.approx([2.0, 2.0], abs=0.01)
    assert printed(result, "im3_m25_dbc") == pytest.approx([-54.0, -54.0], abs=0.01)


@pytest.mark.parametrize("gains_db", [(20.0, 17.0), (17.0, 20.0), (20.0, 20.0)],
                         ids=["falling", "rising", "flat"])
def test_each_side_through_its_own_gain(tmp_path, gains_db):
    # A 3 dB tilt between the tones moves 70 and 160 kHz 3 dB further out,
    # so a side referred through the nearer tone's gain reads 1.5 dB off,
    # and through the other side's gain 4.5 dB off.
    for tag, power in LEVELS.items():
        dbc = im3_dbc(power, 3.5)
        write(tmp_path, tag, {path: synthetic(power, dbc, dbc, gains_db, path == "if_q")
                              for path in PATHS})
    result = run(folder=tmp_path)
    for tag in LEVELS:
        assert printed(result, f"iip3_{tag}_dbm") == pytest.approx([3.5, 3.5], abs=0.01)


@pytest.mark.parametrize("iip3_i, iip3_q", [(2.0, 5.0), (5.0, 2.0)],
                         ids=["i_worse", "q_worse"])
def test_each_path_prints_its_own(tmp_path, iip3_i, iip3_q):
    paths = {"if_i": (iip3_i, iip3_i + 1), "if_q": (iip3_q + 1, iip3_q)}
    write_iip3(tmp_path, {"m25": paths, "m37": paths})
    assert printed(run(folder=tmp_path)) == pytest.approx([iip3_i, iip3_q], abs=0.01)


def test_paths_print_in_the_order_given(tmp_path):
    paths = {"if_i": (2.0, 2.0), "if_q": (5.0, 5.0)}
    write_iip3(tmp_path, {"m25": paths, "m37": paths})
    result = run("--paths", "if_q", "if_i", folder=tmp_path)
    assert printed(result) == pytest.approx([5.0, 2.0], abs=0.01)


@pytest.mark.parametrize("arguments", [
    ["--tones", "100.13e6", "100.1e6"],
    ["--lo", "100.23e6", "--tones", "100.1e6", "100.13e6"],
], ids=["tones_swapped", "tones_below_lo"])
def test_tone_order_and_side_of_the_lo(tmp_path, arguments):
    # Below a 100.23 MHz LO, 100.13 MHz is the tone at 100 kHz.
    write_iip3(tmp_path, {"m25": same_everywhere(2.0, 4.0), "m37": same_everywhere(5.0, 5.0)})
    assert printed(run(*arguments, folder=tmp_path)) == pytest.approx([2.0, 2.0], abs=0.01)


@pytest.mark.parametrize("iip3_m25, iip3_m37", [(2.0, 5.0), (5.0, 2.0)],
                         ids=["m25_worse", "m37_worse"])
def test_worse_level_sets_the_figure(tmp_path, iip3_m25, iip3_m37):
    write_iip3(tmp_path, {"m25": same_everywhere(iip3_m25, iip3_m25 + 0.5),
                          "m37": same_everywhere(iip3_m37 + 0.5, iip3_m37)})
    result = run(folder=tmp_path)
    assert printed(result, "iip3_m25_dbm") == pytest.approx([iip3_m25] * 2, abs=0.01)
    assert printed(result, "iip3_m37_dbm") == pytest.approx([iip3_m37] * 2, abs=0.01)
    assert printed(result) == pytest.approx([2.0, 2.0], abs=0.01)


def test_fifth_order_null_between_the_levels(tmp_path):
    # DR-26. The IM3 amplitude is (3/4) a3 A^3 (1 - A^2 / A0^2) with the
    # null at A0^2 = -(6/25) a3 / a5, so the reading rises by
    # -10 log10 |1 - A^2 / A0^2| over the a3-alone +1 dBm. Levels 6 dB
    # apart read alike where 1 - r / 10^0.6 = r - 1 for r = A25^2 / A0^2,
    # so r = 2 / (1 + 10^-0.6) = 1.597 and a5 = -(6/25) a3 r / A25^2.
    # -25 and -31 dBm both read +3.24 dBm, and -37 dBm, at r / 10^1.2 =
    # 0.101, reads +1.46 dBm.
    a1 = 10.0
    a3 = compressive_a3(1.0, a1)
    ratio = 2 / (1 + 10 ** -0.6)
    a5 = -6 / 25 * a3 * ratio / volts(-25.0) ** 2
    levels = {"m25": -25.0, "m31": -31.0, "m37": -37.0}
    write_polynomial(tmp_path, a1, a3, a5, levels)

    result = run(folder=tmp_path)
    assert printed(result, "iip3_m25_dbm") == pytest.approx([3.24, 3.24], abs=HAND_DB)
    assert printed(result, "iip3_m37_dbm") == pytest.approx([1.46, 1.46], abs=HAND_DB)
    assert all(value < LIMIT_DBM for value in printed(result))

    # the 6 dB pair that DR-26 replaced passes the row
    result = run("--level", "m25=-25", "--level", "m31=-31", folder=tmp_path)
    assert printed(result) == pytest.approx([3.24, 3.24], abs=HAND_DB)
    assert all(value > LIMIT_DBM for value in printed(result))


@pytest.mark.parametrize("iip3, passes", [(2.9, False), (3.1, True)],
                         ids=["2.9_dBm", "3.1_dBm"])
def test_just_past_the_limit(tmp_path, iip3, passes):
    write_polynomial(tmp_path, 10.0, compressive_a3(iip3, 10.0))
    for value in printed(run(folder=tmp_path)):
        assert value == pytest.approx(iip3, abs=0.05)
        assert (value >= LIMIT_DBM) is passes


# ----------------------------------------------------------------------
# Command line and folders
# ----------------------------------------------------------------------


def test_output_lines(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0)
    result = run(folder=tmp_path)
    names = [name for name, _ in figures(result)]
    per_path = ["iip3_m25_dbm", "im3_m25_dbc", "iip3_m37_dbm", "im3_m37_dbc", "iip3_dbm"]
    assert names == per_path * 2
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in result.stdout.splitlines())


def test_defaults_are_the_bench_values():
    arguments = iip3_post.arguments_of([])
    assert arguments.level == [("m25", -25.0), ("m37", -37.0)]
    assert arguments.lo == 100e6
    assert arguments.tones == [100.1e6, 100.13e6]
    assert arguments.window == 100e-6
    assert arguments.paths == ["if_i", "if_q"]
    assert arguments.plan.frequencies == pytest.approx(
        (TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ), rel=1e-9)


def test_levels_given_replace_the_defaults(tmp_path):
    write_polynomial(tmp_path, 10.0, -30.0, levels={"low": -40.0})
    result = run("--level", "low=-40", folder=tmp_path)
    assert [name for name, _ in figures(result)] == ["iip3_low_dbm", "im3_low_dbc",
                                                     "iip3_dbm"] * 2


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
# Second level at one supply only
# ----------------------------------------------------------------------

AT_TT = ("--only-at-supply", "m37=1.8")


@pytest.mark.parametrize("iip3_m25, iip3_m37", [(2.0, 5.0), (5.0, 2.0)],
                         ids=["m25_worse", "m37_worse"])
def test_second_level_read_at_its_supply(tmp_path, iip3_m25, iip3_m37):
    write_iip3(tmp_path, {"m25": same_everywhere(iip3_m25, iip3_m25),
                          "m37": same_everywhere(iip3_m37, iip3_m37)})
    result = run(*AT_TT, folder=tmp_path, supply="1.8")
    assert printed(result, "iip3_m37_dbm") == pytest.approx([iip3_m37] * 2, abs=0.01)
    assert printed(result) == pytest.approx([2.0, 2.0], abs=0.01)


@pytest.mark.parametrize("supply", ["1.62", "1.98", "1.802"])
def test_second_level_left_out_at_other_supplies(tmp_path, supply):
    # The m37 file is left out, as the deck leaves it out off tt
    write_iip3(tmp_path, {"m25": same_everywhere(5.0, 5.0)})
    result = run(*AT_TT, folder=tmp_path, supply=supply)
    assert [name for name, _ in figures(result)] == ["iip3_m25_dbm", "im3_m25_dbc",
                                                     "iip3_dbm"] * 2
    assert "m37 runs only at 1.8 V" in result.stderr


def test_supply_within_a_millivolt_reads_the_second_level(tmp_path):
    write_iip3(tmp_path, {"m25": same_everywhere(5.0, 5.0), "m37": same_everywhere(2.0, 2.0)})
    result = run(*AT_TT, folder=tmp_path, supply="1.8009")
    assert printed(result) == pytest.approx([2.0, 2.0], abs=0.01)


@pytest.mark.parametrize("supply, reason", [
    (None,   "SIGNOFF_VDD is not set"),
    ("",     "SIGNOFF_VDD '' is not a number"),
    ("1.8V", "SIGNOFF_VDD '1.8V' is not a number"),
    ("nan",  "is not a finite number"),
], ids=["unset", "empty", "unit", "nan"])
def test_missing_or_garbled_supply_fails(tmp_path, supply, reason):
    write_iip3(tmp_path, {"m25": same_everywhere(5.0, 5.0), "m37": same_everywhere(2.0, 2.0)})
    result = run(*AT_TT, folder=tmp_path, supply=supply)
    assert result.returncode == 1
    assert reason in result.stderr
    assert result.stdout == ""


def test_second_level_missing_at_its_supply_fails(tmp_path):
    write_iip3(tmp_path, {"m25": same_everywhere(5.0, 5.0)})
    result = run(*AT_TT, folder=tmp_path, supply="1.8")
    assert result.returncode == 1
    assert "iip3_m37.dat" in result.stderr
    assert result.stdout == ""


def test_no_level_at_this_supply_fails(tmp_path):
    write_iip3(tmp_path, {"m25": same_everywhere(5.0, 5.0)})
    result = run("--only-at-supply", "m25=1.8", "--only-at-supply", "m37=1.8",
                 folder=tmp_path, supply="1.62")
    assert result.returncode == 1
    assert "no level runs at 1.62 V" in result.stderr


def test_supply_level_of_no_read_level_fails(tmp_path):
    write_iip3(tmp_path, {"m25": same_everywhere(5.0, 5.0)})
    result = run("--only-at-supply", "m31=1.8", folder=tmp_path, supply="1.8")
    assert result.returncode == 1
    assert "m31" in result.stderr


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------


def good(folder):
    write_polynomial(folder, 10.0, -30.0)
    return os.path.join(str(folder), "iip3_m37.dat")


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
    write_polynomial(folder, 10.0, -30.0, levels={"m25": -25.0})
    write(folder, "m37", {"if_i": two_tone(-37.0), "if_q": np.zeros(LEAD + WINDOW)})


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
    time = (np.arange(len(samples)) - 16) * 100e-6 / count
    for tag in LEVELS:
        write(folder, tag, {"if_i": samples, "if_q": samples}, time=time)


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
    ["--level", "m25"],
    ["--level", "m25=loud"],
    ["--level", "m25=nan"],
    ["--level", "=-25"],
    ["--level", "m25=-25", "--level", "m25=-31"],
    ["--tones", "100.1e6"],
    ["--tones", "100.1e6", "100.1e6"],
    ["--tones", "100e6", "100.13e6"],
    ["--tones", "100.1e6", "100.2e6"],
    ["--tones", "99.9e6", "100.1e6"],
    ["--lo", "0"],
    ["--lo", "inf"],
    ["--window", "0"],
    ["--window", "-100e-6"],
    ["--paths"],
    ["--paths", "if_i", "if_i"],
    ["--paths", "time", "if_i"],
    ["--band", "fm"],
    ["--only-at-supply", "m37"],
    ["--only-at-supply", "m37=0"],
    ["--only-at-supply", "m37=1.8", "--only-at-supply", "m37=1.62"],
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


def test_ngspice_cubic_gm_against_hand(cubic_run):
    # IIP3 is referred to the Gm input, so the conversion gain drops out.
    # The switch fundamental 2 sqrt(2) / pi of the 25 % waveform and Rf
    # scale the tones and the IM3 alike, and each side's own gain takes
    # out the TIA pole. What is left is sqrt(4/3 |a1/a3|), a tone of
    # 0.258 V or -1.76 dBm for a1 = 10 mS and a3 = -0.2 A/V^3.
    expected = hand_iip3(deck_parameter("cubic_gm.sp", "a1"),
                         deck_parameter("cubic_gm.sp", "a3"))
    result = run(folder=cubic_run)
    for tag in LEVELS:
        assert printed(result, f"iip3_{tag}_dbm") == pytest.approx([expected] * 2, abs=HAND_DB)
    assert printed(result) == pytest.approx([expected] * 2, abs=HAND_DB)


def test_ngspice_linear_gm_false_im3(linear_run):
    # DR-7. An exactly linear switched mixer has no IM3 of its own, so the
    # stronger side shows the simulation's floor. With these switches I
    # and Q read -138 and -148 dBc at the deck's 0.3 ns step, and -101
    # and -118 dBc at 1 ns.
    result = run("--level", "m37=-37", folder=linear_run)
    for value in printed(result, "im3_m37_dbc"):
        assert value < FALSE_IM3_DBC
