# ----------------------------------------------------------------------
# bw_post.py   IF -3 dB bandwidth from a coherent multitone FFT
# ----------------------------------------------------------------------
"""IF bandwidth of each mixer path from one coherent multitone window.

The gain at each IF tone is read from a rectangular-window FFT. The -3 dB
point is taken against the largest gain among the tones, which for a
low-pass IF is the lowest offset, never against the 100 kHz gain (DR-6).
It is interpolated in dB against log frequency between the two tones that
bracket it.
"""

import argparse
import math
import os
import sys

import numpy as np

TONES_KHZ = (50, 100, 150, 200, 250, 300, 350, 400, 450, 500, 600, 700, 800, 1000)
WINDOW_S  = 20e-6
PATHS     = ("if_i", "if_q")
FILE      = "bw.dat"
DROP_DB   = 3.0

# wrdata prints nine significant digits, so time carries 1e-8 of its size
STEP_TOLERANCE    = 1e-3
PRINTED_PRECISION = 1e-8


class PostError(RuntimeError):
    """A trace cannot be read, or its response gives no -3 dB point."""


def read_trace(path, paths):
    """Time (s) and the named columns of one wrdata file, refusing a bad file."""
    try:
        with open(path, encoding="utf-8") as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2) if header else None
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise PostError(f"{path} is garbled: {str(error).split(';')[0]}") from error

    if not header or header[0] != "time":
        raise PostError(f"{path}: the header does not start with time")
    missing = [name for name in paths if name not in header]
    if missing:
        raise PostError(f"{path}: the header has no column {', '.join(missing)}")
    if table.size == 0 or table.shape[1] != len(header):
        raise PostError(f"{path}: no rows of {len(header)} values")
    if not np.all(np.isfinite(table)):
        raise PostError(f"{path}: a value is not a finite number")
    return table[:, 0], {name: table[:, header.index(name)] for name in paths}


def window(time, seconds):
    """Sample count of the last seconds of a uniform trace, refusing a bad step or span."""
    if len(time) < 2:
        raise PostError("the trace holds fewer than two samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise PostError("time does not increase")
    worst = np.max(np.abs(np.diff(time) - step))
    if worst > STEP_TOLERANCE * step + PRINTED_PRECISION * np.max(np.abs(time)):
        raise PostError(f"the time step is not uniform, off by up to {worst:.3g} s")
    count = round(seconds / step)
    if abs(seconds / step - count) > 1e-3 or count > len(time):
        raise PostError(f"a window of {seconds:g} s does not fit the trace's samples of {step:.6g} s")
    return step, count


def gains_db(samples, step, tones_hz):
    """Amplitude (dB of V) of each tone in a window, refusing a tone off its bin."""
    count = len(samples)
    spectrum = np.fft.rfft(samples)
    found = []
    for frequency in tones_hz:
        cycles = frequency * step * count
        index = round(cycles)
        if abs(cycles - index) > 1e-6 or not 0 < index < count // 2:
            raise PostError(f"{frequency:g} Hz does not fall on a bin of the {step * count:g} s window")
        amplitude = 2 * abs(spectrum[index]) / count
        if amplitude == 0:
            raise PostError(f"the tone at {frequency:g} Hz reads exactly zero")
        found.append(20 * math.log10(amplitude))
    return found


def bandwidth_hz(tones_hz, gains):
    """The -3 dB frequency (Hz) against the largest gain, between bracketing tones.

    Raises PostError when the response stays within 3 dB up to the last tone,
    or already lies 3 dB down at the first one.
    """
    level = max(gains) - DROP_DB
    peak = gains.index(max(gains))
    for index in range(peak, len(tones_hz) - 1):
        upper, lower = gains[index], gains[index + 1]
        if upper >= level > lower:
            share = (upper - level) / (upper - lower)
            first, second = math.log(tones_hz[index]), math.log(tones_hz[index + 1])
            return math.exp(first + share * (second - first))
    raise PostError(f"the response does not fall 3 dB below its peak between "
                    f"{tones_hz[peak]:g} and {tones_hz[-1]:g} Hz")


def arguments_of(argv):
    parser = argparse.ArgumentParser(description="IF -3 dB bandwidth from a multitone window")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or ".")
    parser.add_argument("--tones-khz", type=float, nargs="+", default=list(TONES_KHZ))
    parser.add_argument("--window", type=float, default=WINDOW_S)
    parser.add_argument("--paths", nargs="+", default=list(PATHS))
    arguments = parser.parse_args(argv)
    tones = arguments.tones_khz
    if len(tones) < 2 or any(b <= a for a, b in zip(tones, tones[1:])) or tones[0] <= 0:
        parser.error("tones must be two or more rising positive frequencies")
    if not arguments.window > 0:
        parser.error("the window must be positive")
    return arguments


def main(argv=None):
    arguments = arguments_of(argv)
    tones_hz = [tone * 1e3 for tone in arguments.tones_khz]
    try:
        time, traces = read_trace(os.path.join(arguments.folder, FILE), arguments.paths)
        step, count = window(time, arguments.window)
        widths = []
        for path in arguments.paths:
            gains = gains_db(traces[path][-count:], step, tones_hz)
            widths.append(bandwidth_hz(tones_hz, gains))
            print(f"bw_post: {path} peaks at {tones_hz[gains.index(max(gains))] / 1e3:g} kHz",
                  file=sys.stderr)
    except PostError as error:
        print(f"bw_post: {error}", file=sys.stderr)
        return 1

    # Every path is read before the first figure is printed
    for width in widths:
        print(f"bw_khz = {width / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
