# ----------------------------------------------------------------------
# test_bw_post.py   IF bandwidth post script against single-pole responses
# ----------------------------------------------------------------------

import math
import os
import subprocess

import numpy as np
import pytest

from scripts import PYTHON, ROOT, load

SCRIPT = os.path.join(ROOT, "blocks", "mixer", "benches", "bw_post.py")
bw_post = load("bw_post", SCRIPT)

LIMIT_KHZ = 300.0           # the mixer's bw row
STEP      = 10e-9           # s, traces at 100 MHz
WINDOW    = 2000            # samples in 20 us
LEAD      = 200             # samples before the window
TONES     = [tone * 1e3 for tone in bw_post.TONES_KHZ]

# ----------------------------------------------------------------------
# Traces
# ----------------------------------------------------------------------


def pole(frequency, pole_hz):
    return 1 / math.sqrt(1 + (frequency / pole_hz) ** 2)


def peaked(frequency, pole_hz):
    # Second-order low-pass with Q of 1.2, which peaks about 2 dB
    ratio = frequency / pole_hz
    return 1 / math.sqrt((1 - ratio ** 2) ** 2 + (ratio / 1.2) ** 2)


def trace(response):
    time = (np.arange(LEAD + WINDOW) - LEAD) * STEP
    wave = np.zeros_like(time)
    for index, frequency in enumerate(TONES):
        wave += 0.01 * response(frequency) * np.cos(2 * math.pi * frequency * time + 0.37 * index)
    return time, wave


def write(folder, columns, header=None, rows=None):
    header = header or "time " + " ".join(columns)
    time = columns[next(iter(columns))][0]
    table = rows if rows is not None else np.column_stack([time] + [columns[name][1] for name in columns])
    path = os.path.join(str(folder), bw_post.FILE)
    with open(path, "w") as stream:
        stream.write(header + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path


def run(folder):
    result = subprocess.run([PYTHON, SCRIPT, "--folder", str(folder)], capture_output=True,
                            text=True, timeout=120)
    widths = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.startswith("bw_khz = ")]
    return result.returncode, widths, result.stderr


def single(folder, pole_i, pole_q=None):
    pole_q = pole_q or pole_i
    write(folder, {"if_i": trace(lambda f: pole(f, pole_i)), "if_q": trace(lambda f: pole(f, pole_q))})
    return run(folder)


def expected_khz(pole_hz):
    """The -3 dB point against the 50 kHz tone of a single pole, by hand."""
    reference = 10 * math.log10(1 + (TONES[0] / pole_hz) ** 2)
    return pole_hz * math.sqrt(10 ** ((3 + reference) / 10) - 1) / 1e3


# ----------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------


def test_pole_at_290_khz_fails_the_row(tmp_path):
    # DR-6: against the 100 kHz gain this pole would read 322 kHz and pass
    code, widths, _ = single(tmp_path, 290e3)
    assert code == 0
    assert all(width < LIMIT_KHZ for width in widths)


def test_drawn_rf_cf_pole_reads_its_hand_value(tmp_path):
    # Rf 9.45 kohm and Cf 37.1 pF of tia.spice: 1 / (2 pi Rf Cf) = 454.0 kHz
    hand = 1 / (2 * math.pi * 9.45e3 * 37.1e-12)
    code, widths, _ = single(tmp_path, hand)
    assert code == 0
    assert widths == pytest.approx([expected_khz(hand)] * 2, rel=0.02)
    assert widths[0] == pytest.approx(hand / 1e3, rel=0.04)


@pytest.mark.parametrize("target_khz, passes", [(297.0, False), (303.0, True)])
def test_case_just_past_the_limit(tmp_path, target_khz, passes):
    # The pole whose -3 dB point against the 50 kHz tone is the target
    pole_hz = target_khz * 1e3
    for _ in range(20):
        pole_hz *= target_khz / expected_khz(pole_hz)
    code, widths, _ = single(tmp_path, pole_hz)
    assert code == 0
    assert widths == pytest.approx([target_khz] * 2, rel=0.01)
    assert all((width >= LIMIT_KHZ) == passes for width in widths)


@pytest.mark.parametrize("pole_i, pole_q", [(400e3, 520e3), (520e3, 400e3)])
def test_unequal_paths_print_in_path_order(tmp_path, pole_i, pole_q):
    code, widths, _ = single(tmp_path, pole_i, pole_q)
    assert code == 0
    assert widths == pytest.approx([expected_khz(pole_i), expected_khz(pole_q)], rel=0.02)


def test_peaking_takes_the_peak_as_reference(tmp_path):
    write(tmp_path, {"if_i": trace(lambda f: peaked(f, 400e3)), "if_q": trace(lambda f: peaked(f, 400e3))})
    code, widths, _ = run(tmp_path)
    gains = [20 * math.log10(peaked(frequency, 400e3)) for frequency in TONES]
    assert code == 0
    assert bw_post.bandwidth_hz(TONES, gains) / 1e3 == pytest.approx(widths[0], rel=1e-6)
    # Against the 50 kHz tone instead, the -3 dB point would lie further out
    first_tone_level = gains[0] - 3
    beyond = next(frequency for frequency, gain in zip(TONES, gains) if gain < first_tone_level)
    below_peak = next(frequency for frequency, gain in zip(TONES, gains) if gain < max(gains) - 3)
    assert max(gains) > gains[0] + 1
    assert widths[0] * 1e3 < below_peak <= beyond


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------


def test_response_without_a_crossing_fails(tmp_path):
    code, widths, message = single(tmp_path, 5e6)
    assert code != 0 and widths == []
    assert "does not fall 3 dB" in message


def test_missing_file_fails(tmp_path):
    code, widths, message = run(tmp_path)
    assert code != 0 and widths == [] and "cannot read" in message


def test_garbled_file_fails(tmp_path):
    (tmp_path / bw_post.FILE).write_text("time if_i if_q\n1e-9 0.1 zap\n")
    code, widths, _ = run(tmp_path)
    assert code != 0 and widths == []


def test_missing_column_fails(tmp_path):
    time, wave = trace(lambda f: pole(f, 400e3))
    write(tmp_path, {"if_i": (time, wave)}, header="time if_i")
    code, widths, message = run(tmp_path)
    assert code != 0 and widths == [] and "if_q" in message


def test_uneven_step_fails(tmp_path):
    time, wave = trace(lambda f: pole(f, 400e3))
    time = time.copy()
    time[LEAD + 5] += STEP / 3
    write(tmp_path, {"if_i": (time, wave), "if_q": (time, wave)})
    code, widths, message = run(tmp_path)
    assert code != 0 and widths == [] and "uniform" in message


def test_tone_off_its_bin_fails(tmp_path):
    single(tmp_path, 400e3)
    result = subprocess.run([PYTHON, SCRIPT, "--folder", str(tmp_path), "--window", "15e-6"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "bw_khz" not in result.stdout
