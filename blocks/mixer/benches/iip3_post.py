# ----------------------------------------------------------------------
# iip3_post.py   two-tone IIP3 from a coherent FFT
# ----------------------------------------------------------------------
"""Two-tone IIP3 of the mixer's I and Q paths from coherent FFT windows.

Each IM3 side is referred to the input through its own IF gain (DR-5).
A path's figure is its stronger IM3 side at its worst tone level (DR-21,
DR-26).
"""

import argparse
import math
import os
import re
import sys
import warnings
from dataclasses import dataclass

import numpy as np

LOAD_OHM      = 50.0
MILLIWATT     = 1e-3
LEVELS        = (("m25", -25.0), ("m37", -37.0))
LO_HZ         = 100e6
TONES_HZ      = (100.1e6, 100.13e6)
WINDOW_S      = 100e-6
PATHS         = ("if_i", "if_q")

# The deck tells corners apart by supply alone, set to the mV
SUPPLY_MATCH_V = 1e-3

# ngspice's wrdata prints nine significant digits, so each time value is
# uncertain by about 1e-8 of its size on top of the step tolerance.
STEP_TOLERANCE    = 1e-3
PRINTED_PRECISION = 1e-8
WHOLE_SAMPLES     = 1e-3
WHOLE_CYCLES      = 1e-6


class PostError(RuntimeError):
    """A trace cannot be read or does not allow a coherent reading."""


# ----------------------------------------------------------------------
# Power and amplitude
# ----------------------------------------------------------------------


def peak_volts(dbm):
    """Peak differential amplitude (V) of a tone of dbm into 50 ohm."""
    return math.sqrt(2 * LOAD_OHM * MILLIWATT * 10 ** (dbm / 10))


def power_dbm(volts):
    """Power (dBm into 50 ohm) of a tone of peak amplitude volts (V)."""
    return 10 * math.log10(volts ** 2 / (2 * LOAD_OHM * MILLIWATT))


# ----------------------------------------------------------------------
# Frequency plan
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Plan:
    """IF frequencies (Hz) of the two tones and their IM3 products."""

    tone_low:  float
    tone_high: float
    im3_low:   float
    im3_high:  float

    @property
    def frequencies(self):
        return (self.tone_low, self.tone_high, self.im3_low, self.im3_high)


def plan(lo, tones):
    """IF plan for an LO and two RF tones (Hz), in either order.

    tone_low is the tone nearer the LO and im3_low the product beside it.
    Refuses tones on the LO or on both sides of it, and IF frequencies
    that coincide or fall at DC.
    """
    offsets = sorted((tone - lo for tone in tones), key=abs)
    if offsets[0] == 0:
        raise PostError(f"a tone sits on the LO at {lo:g} Hz")
    if offsets[0] * offsets[1] < 0:
        raise PostError(f"the tones {tones[0]:g} and {tones[1]:g} Hz lie on both sides "
                        f"of the LO at {lo:g} Hz")
    low, high = (abs(offset) for offset in offsets)
    frequencies = (low, high, abs(2 * low - high), 2 * high - low)
    if frequencies[2] == 0:
        raise PostError(f"the IM3 product beside {low:g} Hz falls at DC")
    if len(set(frequencies)) < 4:
        listed = ", ".join(f"{frequency:g}" for frequency in frequencies)
        raise PostError(f"IF frequencies {listed} Hz are not distinct")
    return Plan(*frequencies)


# ----------------------------------------------------------------------
# Trace reading
# ----------------------------------------------------------------------


def read_trace(path, columns):
    """Time (s) and the named columns of one wrdata file.

    The file holds a header line of vector names and then rows of numbers,
    time first. Refuses a missing, empty or garbled file, a header without
    a named column, and a value that is not a finite number.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            header = handle.readline().split()
            # a header-only file is refused below, without numpy's warning
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(handle, ndmin=2) if header else None
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        # numpy appends advice on usecols after a semicolon
        raise PostError(f"{path} is garbled: {str(error).split(';')[0]}") from error
    if not header:
        raise PostError(f"{path} is empty")
    if header[0] != "time":
        raise PostError(f"{path}: the header does not start with time: {' '.join(header)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise PostError(f"{path}: the header has no column {', '.join(missing)}")
    if table.size == 0:
        raise PostError(f"{path} holds no samples")
    if table.shape[1] != len(header):
        raise PostError(f"{path}: rows of {table.shape[1]} values under {len(header)} names")

    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise PostError(f"{path}: sample {row + 1} of {header[column]} is {table[row, column]}")

    return table[:, 0], {name: table[:, header.index(name)] for name in columns}


def window(time, seconds):
    """Step (s) and sample count of the last seconds of a uniform trace.

    Refuses a non-uniform step, a window that is not a whole number of
    samples and a window longer than the trace.
    """
    if len(time) < 2:
        raise PostError("the trace holds fewer than two samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise PostError("time does not increase")
    tolerance = STEP_TOLERANCE * step + PRINTED_PRECISION * np.max(np.abs(time))
    worst = np.max(np.abs(np.diff(time) - step))
    if worst > tolerance:
        raise PostError(f"the time step is not uniform: it departs from {step:.6g} s "
                        f"by up to {worst:.3g} s")
    samples = seconds / step
    count = round(samples)
    if count < 1 or abs(samples - count) > WHOLE_SAMPLES:
        raise PostError(f"a window of {seconds:g} s holds {samples:.4f} samples "
                        f"of {step:.6g} s, not a whole number")
    if count > len(time):
        raise PostError(f"a window of {seconds:g} s needs {count} samples, "
                        f"the trace holds {len(time)}")
    return step, count


def bins(frequencies, step, count):
    """FFT bin of each frequency (Hz) in a window of count samples of step (s).

    Refuses a frequency that does not complete a whole number of cycles
    in the window or that lies at or above half the sample rate.
    """
    span = step * count
    found = []
    for frequency in frequencies:
        cycles = frequency * span
        whole = round(cycles)
        if abs(cycles - whole) > WHOLE_CYCLES:
            raise PostError(f"{frequency:g} Hz makes {cycles:.6f} cycles in the "
                            f"{span:.6g} s window, not a whole number")
        if 2 * whole >= count:
            raise PostError(f"{frequency:g} Hz is at or above half the sample rate "
                            f"of {1 / step:.6g} Hz")
        found.append(whole)
    return found


def amplitudes(samples, indices):
    """Peak amplitude 2 |X[k]| / N at each bin, rectangular window."""
    spectrum = np.fft.rfft(samples)
    return [2 * abs(spectrum[index]) / len(samples) for index in indices]


# ----------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Reading:
    """IIP3 of one path at one tone level."""

    tag:       str
    power:     float     # dBm per tone
    iip3_low:  float     # dBm, from the IM3 beside the nearer tone
    iip3_high: float     # dBm, from the IM3 beside the farther tone
    im3:       float     # dBc, stronger side, input-referred

    @property
    def iip3(self):
        return min(self.iip3_low, self.iip3_high)


def extrapolated_gain(frequency, tones, gains):
    """Gain (dB) at frequency (Hz) on the line through two tone gains (dB)."""
    (first, second), (gain_first, gain_second) = tones, gains
    return gain_first + (gain_second - gain_first) * (frequency - first) / (second - first)


def reading(tag, power, frequency_plan, tone_amplitudes, im3_amplitudes, where):
    """IIP3 at one level from output amplitudes (V) at the tone and IM3 bins.

    power is the tone level (dBm per tone). Each IM3 side is referred to
    the input through the gain extrapolated to its own frequency. Refuses
    a bin that reads exactly zero.
    """
    names = ("tone", "tone", "IM3", "IM3")
    for name, frequency, amplitude in zip(names, frequency_plan.frequencies,
                                          (*tone_amplitudes, *im3_amplitudes)):
        if amplitude == 0:
            raise PostError(f"{where}: the {name} bin at {frequency:g} Hz reads exactly zero")

    volts = peak_volts(power)
    tones = (frequency_plan.tone_low, frequency_plan.tone_high)
    gains = [20 * math.log10(amplitude / volts) for amplitude in tone_amplitudes]

    sides = []
    for frequency, amplitude in zip((frequency_plan.im3_low, frequency_plan.im3_high),
                                    im3_amplitudes):
        gain = extrapolated_gain(frequency, tones, gains)
        referred = amplitude / 10 ** (gain / 20)
        sides.append((power + (power - power_dbm(referred)) / 2, referred))

    strongest = max(referred for _, referred in sides)
    return Reading(tag, power, sides[0][0], sides[1][0], 20 * math.log10(strongest / volts))


def analyse(folder, levels, frequency_plan, seconds, paths):
    """Readings per path, in path order, each a list in level order.

    levels is a list of (tag, dBm per tone), read from iip3_TAG.dat in
    folder, and seconds the window (s). Raises PostError for any file or
    path that cannot be read.
    """
    readings = {path: [] for path in paths}
    for tag, power in levels:
        name = os.path.join(folder, f"iip3_{tag}.dat")
        time, traces = read_trace(name, paths)
        try:
            step, count = window(time, seconds)
            indices = bins(frequency_plan.frequencies, step, count)
        except PostError as error:
            raise PostError(f"{name}: {error}") from None
        for path in paths:
            found = amplitudes(traces[path][-count:], indices)
            readings[path].append(reading(tag, power, frequency_plan, found[:2], found[2:],
                                          f"{name}: {path}"))
    return readings


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------


def finite(text):
    try:
        number = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(number):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return number


def positive(text):
    number = finite(text)
    if number <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not positive")
    return number


def level(text):
    match = re.fullmatch(r"(\w+)=(\S+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"level '{text}' is not TAG=DBM")
    return match.group(1), finite(match.group(2))


def supply_level(text):
    match = re.fullmatch(r"(\w+)=(\S+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"supply level '{text}' is not TAG=VOLTS")
    return match.group(1), positive(match.group(2))


def levels_at_supply(levels, only_at, supply_text):
    """The levels that this run's supply reads, in order.

    levels: [(tag, dBm)]; only_at: {tag: volts} for levels that the deck
    runs only at that supply; supply_text: SIGNOFF_VDD as set, or None.
    Raises PostError where a supply is needed and is missing or not a
    number, and for a tag of only_at that names no level.
    """
    if not only_at:
        return list(levels)
    unknown = sorted(set(only_at) - {tag for tag, _ in levels})
    if unknown:
        raise PostError(f"--only-at-supply names levels {unknown} that are not read")
    if supply_text is None:
        raise PostError("SIGNOFF_VDD is not set, so the levels run only at one supply are unknown")
    try:
        supply = float(supply_text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD '{supply_text}' is not a number") from None
    if not math.isfinite(supply):
        raise PostError(f"SIGNOFF_VDD '{supply_text}' is not a finite number")

    kept = []
    for tag, power in levels:
        volts = only_at.get(tag)
        if volts is not None and abs(supply - volts) > SUPPLY_MATCH_V:
            print(f"iip3_post: {tag} runs only at {volts:g} V and this run is at {supply:g} V",
                  file=sys.stderr)
            continue
        kept.append((tag, power))
    if not kept:
        raise PostError(f"no level runs at {supply:g} V")
    return kept


def arguments_of(argv):
    parser = argparse.ArgumentParser(description="two-tone IIP3 from coherent FFT windows")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or ".")
    parser.add_argument("--level", type=level, action="append", metavar="TAG=DBM")
    parser.add_argument("--only-at-supply", type=supply_level, action="append", default=[],
                        metavar="TAG=VOLTS")
    parser.add_argument("--lo", type=positive, default=LO_HZ, metavar="HZ")
    parser.add_argument("--tones", type=positive, nargs=2, default=list(TONES_HZ),
                        metavar="HZ")
    parser.add_argument("--window", type=positive, default=WINDOW_S, metavar="SECONDS")
    parser.add_argument("--paths", nargs="+", default=list(PATHS), metavar="NAME")
    arguments = parser.parse_args(argv)

    arguments.level = arguments.level or list(LEVELS)
    tags = [tag for tag, _ in arguments.level]
    if len(set(tags)) < len(tags):
        parser.error(f"a level tag is given twice: {' '.join(tags)}")
    if len(set(arguments.paths)) < len(arguments.paths):
        parser.error(f"a path is given twice: {' '.join(arguments.paths)}")
    if "time" in arguments.paths:
        parser.error("time is the scale, not a path")
    supplies = [tag for tag, _ in arguments.only_at_supply]
    if len(set(supplies)) < len(supplies):
        parser.error(f"a supply level is given twice: {' '.join(supplies)}")
    arguments.only_at_supply = dict(arguments.only_at_supply)
    try:
        arguments.plan = plan(arguments.lo, tuple(arguments.tones))
    except PostError as error:
        parser.error(str(error))
    return arguments


def main(argv=None):
    arguments = arguments_of(argv)
    try:
        levels = levels_at_supply(arguments.level, arguments.only_at_supply,
                                  os.environ.get("SIGNOFF_VDD"))
        readings = analyse(arguments.folder, levels, arguments.plan,
                           arguments.window, arguments.paths)
    except PostError as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1

    # Every figure is known before the first is printed, so a failure
    # leaves no iip3_dbm line behind.
    low_khz, high_khz = arguments.plan.im3_low / 1e3, arguments.plan.im3_high / 1e3
    for path in arguments.paths:
        for each in readings[path]:
            print(f"iip3_post: {path} at {each.tag} ({each.power:g} dBm): IIP3 "
                  f"{each.iip3_low:.3f} dBm from {low_khz:g} kHz, "
                  f"{each.iip3_high:.3f} dBm from {high_khz:g} kHz", file=sys.stderr)
            print(f"iip3_{each.tag}_dbm = {each.iip3:.3f}")
            print(f"im3_{each.tag}_dbc = {each.im3:.3f}")
        print(f"iip3_dbm = {min(each.iip3 for each in readings[path]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
