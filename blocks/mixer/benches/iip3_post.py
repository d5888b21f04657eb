# ----------------------------------------------------------------------
# iip3_post.py   two-tone IIP3 from a coherent FFT
# ----------------------------------------------------------------------
"""Two-tone IIP3 of the mixer's I and Q paths from one coherent FFT window.

Each product is referred to the input through the IF gain at its own
frequency (DR-5). A path prints its stronger side twice: iip3_dbm bounds
the fifth-order part of each IM3 product by five times its IM5 neighbour
(DR-33, DR-37), and iip3_im3_dbm reads IM3 alone. Each figure is printed
again less the band of the run's setting on the run's netlist and corner,
from the floor study's band table (DR-45, DR-47). The tone level, LO,
tones and window are read from the bench deck unless given.
"""

import argparse
import math
import os
import re
import sys
import tomllib
import warnings
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bands  # noqa: E402

ROOT          = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(
                    os.path.abspath(__file__)))))
DECK          = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")
BANDS         = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3_bands.toml")
TRACE         = "iip3.dat"
NETLIST       = "cells.spice"
LOG           = "run.log"
FIGURES       = ("iip3_dbm", "iip3_im3_dbm")
PATHS         = ("if_i", "if_q")
LOAD_OHM      = 50.0
MILLIWATT     = 1e-3

# For a memoryless odd polynomial, a5 adds 25/8 a5 A^5 to each IM3
# product and 5/8 a5 A^5 to its IM5 neighbour.
IM5_WEIGHT    = 5.0

# The IF response is flat within a fraction of a dB over the 30 kHz
# between the tones, so a larger spread means a tone is lost.
TONE_SPREAD_DB = 3.0
TONE_SPAN_BINS = 2

# ngspice's wrdata prints nine significant digits, so each time value is
# uncertain by about 1e-8 of its size on top of the step tolerance.
STEP_TOLERANCE    = 1e-3
PRINTED_PRECISION = 1e-8
WHOLE_SAMPLES     = 1e-3
WHOLE_CYCLES      = 1e-6

# Relative match of a printed step or reltol to its band entry
SETTING_TOLERANCE = 1e-6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}


class PostError(RuntimeError):
    """A deck or trace cannot be read or does not allow a coherent reading."""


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
    """IF frequencies (Hz) of the two tones and their IM3 and IM5 products.

    tone_low is the tone nearer the LO, im3_low and im5_low the products
    on its side, rf_low and rf_high the RF tones they come from.
    """

    tone_low:  float
    tone_high: float
    im3_low:   float
    im3_high:  float
    im5_low:   float
    im5_high:  float
    rf_low:    float
    rf_high:   float

    @property
    def frequencies(self):
        return (self.tone_low, self.tone_high, self.im3_low, self.im3_high,
                self.im5_low, self.im5_high)

    def tone_name(self, which):
        frequency, rf = ((self.tone_low, self.rf_low) if which == 0
                         else (self.tone_high, self.rf_high))
        return f"the tone at {rf / 1e6:.6g} MHz ({frequency / 1e3:g} kHz IF)"


def plan(lo, tones):
    """IF plan for an LO and two RF tones (Hz), in either order.

    Refuses tones on the LO or on both sides of it, and IF frequencies
    that coincide or fall at DC.
    """
    ordered = sorted(tones, key=lambda tone: abs(tone - lo))
    offsets = [tone - lo for tone in ordered]
    if offsets[0] == 0:
        raise PostError(f"a tone sits on the LO at {lo:g} Hz")
    if offsets[0] * offsets[1] < 0:
        raise PostError(f"the tones {tones[0]:g} and {tones[1]:g} Hz lie on both sides "
                        f"of the LO at {lo:g} Hz")
    low, high = (abs(offset) for offset in offsets)
    frequencies = (low, high, abs(2 * low - high), 2 * high - low,
                   abs(3 * low - 2 * high), 3 * high - 2 * low)
    if 0 in frequencies:
        listed = ", ".join(f"{frequency:g}" for frequency in frequencies)
        raise PostError(f"an IM3 or IM5 product falls at DC among {listed} Hz")
    if len(set(frequencies)) < len(frequencies):
        listed = ", ".join(f"{frequency:g}" for frequency in frequencies)
        raise PostError(f"IF frequencies {listed} Hz are not distinct")
    return Plan(*frequencies, *ordered)


# ----------------------------------------------------------------------
# Bench deck
# ----------------------------------------------------------------------


def spice_number(text):
    """A SPICE number such as 10n, 100.13e6 or 105u, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise PostError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass(frozen=True)
class Bench:
    """What the post script needs from the bench deck."""

    level:  float     # dBm per tone
    lo:     float     # Hz
    tones:  tuple     # Hz, RF
    window: float     # s


def read_deck(path):
    """Tone level, LO, tones and window of an iip3 deck.

    The level is .param pin, the LO the inverse of .param period, the
    tones the frequencies of its sin sources and the window the span
    between the stop and start times of its tran lines. Refuses a deck
    that lacks one, gives it twice with different values, or holds other
    than two tone frequencies.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read the deck {path}: {error}") from error

    def parameter(name):
        found = set(re.findall(rf"^\.param\b.*?\b{name}\s*=\s*([^\s{{}}]+)", text, re.M | re.I))
        if len(found) != 1:
            raise PostError(f"{path}: .param {name} is given {len(found)} times "
                            f"as a number, not once")
        return spice_number(found.pop())

    level = parameter("pin")
    lo = 1 / parameter("period")
    tones = sorted({spice_number(match) for match in
                    re.findall(r"^\s*v\S*\s+\S+\s+\S+\s+sin\s*\(\s*\S+\s+\S+\s+([^\s)]+)",
                               text, re.M | re.I)})
    if len(tones) != 2:
        raise PostError(f"{path}: the sin sources hold {len(tones)} tone frequencies, not 2")
    windows = {round(spice_number(stop) - spice_number(start), 15) for stop, start in
               re.findall(r"^\s*tran\s+\S+\s+(\S+)\s+(\S+)", text, re.M | re.I)}
    if len(windows) != 1:
        raise PostError(f"{path}: its tran lines give {len(windows)} windows, not one")
    return Bench(level, lo, tuple(tones), windows.pop())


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
    in the window or whose bin, or a bin within TONE_SPAN_BINS of it,
    lies at or above half the sample rate.
    """
    span = step * count
    found = []
    for frequency in frequencies:
        cycles = frequency * span
        whole = round(cycles)
        if abs(cycles - whole) > WHOLE_CYCLES:
            raise PostError(f"{frequency:g} Hz makes {cycles:.6f} cycles in the "
                            f"{span:.6g} s window, not a whole number")
        if 2 * (whole + TONE_SPAN_BINS) >= count:
            raise PostError(f"{frequency:g} Hz is at or near half the sample rate "
                            f"of {1 / step:.6g} Hz")
        found.append(whole)
    return found


# ----------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Side:
    """One IM3 product and its IM5 neighbour, referred to the input (V)."""

    im3: float
    im5: float


@dataclass(frozen=True)
class Reading:
    """IIP3 of one path at one tone level."""

    power:  float     # dBm per tone
    low:    Side      # products beside the nearer tone
    high:   Side      # products beside the farther tone
    swing:  float     # V, peak differential output in the window
    gains:  tuple     # dB, at the nearer and the farther tone

    def _iip3(self, referred):
        return self.power + (self.power - power_dbm(referred)) / 2

    def iip3_im3_sides(self):
        return [self._iip3(side.im3) for side in (self.low, self.high)]

    def iip3_bound_sides(self):
        return [self._iip3(side.im3 + IM5_WEIGHT * side.im5) for side in (self.low, self.high)]

    def dbc(self, amplitude):
        return 20 * math.log10(amplitude / peak_volts(self.power)) if amplitude > 0 else -math.inf

    @property
    def gain_db(self):
        return self.gains[0]

    @property
    def iip3_im3(self):
        return min(self.iip3_im3_sides())

    @property
    def iip3_bound(self):
        return min(self.iip3_bound_sides())

    @property
    def im3_dbc(self):
        return self.dbc(max(self.low.im3, self.high.im3))

    @property
    def im5_dbc(self):
        return self.dbc(max(self.low.im5, self.high.im5))


def gain_at(frequency, tones, gains):
    """Gain (dB) at frequency (Hz) on the line through two tone gains (dB)."""
    (first, second), (gain_first, gain_second) = tones, gains
    return gain_first + (gain_second - gain_first) * (frequency - first) / (second - first)


def check_tones(frequency_plan, spectrum, indices, where):
    """Refuses a tone that is not the strongest bin near its own, or that
    reads TONE_SPREAD_DB or more below the other, naming the tone."""
    planned = set(indices)
    magnitudes = np.abs(spectrum)
    for which, index in enumerate(indices[:2]):
        near = [other for other in range(index - TONE_SPAN_BINS, index + TONE_SPAN_BINS + 1)
                if other > 0 and other not in planned]
        louder = [other for other in near if magnitudes[other] >= magnitudes[index]]
        if louder:
            other = max(louder, key=lambda each: magnitudes[each])
            ratio = magnitudes[other] / magnitudes[index] if magnitudes[index] else math.inf
            raise PostError(f"{where}: {frequency_plan.tone_name(which)} is not in its bin, "
                            f"the bin {other - index:+d} from it reads "
                            f"{20 * math.log10(ratio):.1f} dB above it")
    low, high = magnitudes[indices[0]], magnitudes[indices[1]]
    spread = 20 * math.log10(max(low, high) / min(low, high))
    if spread >= TONE_SPREAD_DB:
        weaker = 0 if low < high else 1
        raise PostError(f"{where}: {frequency_plan.tone_name(weaker)} reads {spread:.1f} dB "
                        f"below the other, {TONE_SPREAD_DB:g} dB at most is a flat IF")


def reading(power, frequency_plan, samples, step, where):
    """IIP3 at one level from one path's samples over the coherent window.

    power is the tone level (dBm per tone) and step the sample step (s).
    Refuses a tone or IM3 bin that reads exactly zero and a lost tone.
    """
    indices = bins(frequency_plan.frequencies, step, len(samples))
    spectrum = np.fft.rfft(samples)
    found = [2 * abs(spectrum[index]) / len(samples) for index in indices]
    names = ("tone", "tone", "IM3", "IM3")
    for name, frequency, amplitude in zip(names, frequency_plan.frequencies, found):
        if amplitude == 0:
            raise PostError(f"{where}: the {name} bin at {frequency:g} Hz reads exactly zero")
    check_tones(frequency_plan, spectrum, indices, where)

    volts = peak_volts(power)
    tones = (frequency_plan.tone_low, frequency_plan.tone_high)
    gains = [20 * math.log10(amplitude / volts) for amplitude in found[:2]]

    def referred(position):
        gain = gain_at(frequency_plan.frequencies[position], tones, gains)
        return found[position] / 10 ** (gain / 20)

    return Reading(power, Side(referred(2), referred(4)), Side(referred(3), referred(5)),
                   float(np.max(np.abs(samples))), tuple(gains))


def analyse(path, power, frequency_plan, seconds, paths):
    """Readings of one trace file, in path order.

    power is the tone level (dBm per tone) and seconds the window (s).
    Raises PostError for any file or path that cannot be read.
    """
    time, traces = read_trace(path, paths)
    try:
        step, count = window(time, seconds)
    except PostError as error:
        raise PostError(f"{path}: {error}") from None
    return [reading(power, frequency_plan, traces[name][-count:], step, f"{path}: {name}")
            for name in paths]


# ----------------------------------------------------------------------
# Band of the run's setting
# ----------------------------------------------------------------------


def read_setting(path):
    """Grid step (s) and reltol that the bench deck printed in its log.

    Refuses a log that cannot be read or that prints grid_step or
    tolerance other than once as a positive number.
    """
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise PostError(f"cannot read the log {path}: {error}") from error
    found = []
    for name in ("grid_step", "tolerance"):
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise PostError(f"{path}: {name} is printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise PostError(f"{path}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise PostError(f"{path}: {name} = {values[0]} is not a positive number")
        found.append(value)
    return tuple(found)


def read_netlist(path):
    """Digest of the subcircuits of the netlist that the run simulated."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read the netlist {path}: {error}") from error
    try:
        return bands.netlist_digest(text)
    except bands.BandError as error:
        raise PostError(f"{path}: {error}") from None


def read_bands(path):
    """The entries of a band table, each a dict as written by the floor study."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PostError(f"cannot read the band table {path}: {error}") from error
    entries = table.get("band")
    if not isinstance(entries, list) or not entries:
        raise PostError(f"{path} holds no [[band]] entry")
    return entries


def _same(first, second):
    return abs(first - second) <= SETTING_TOLERANCE * max(abs(first), abs(second))


def band_of(entries, digest, corner, setting, paths, where):
    """Band (dB) of each figure of FIGURES on each path, from the one entry
    of the table that holds the netlist, corner and setting of the run.

    Refuses a table with no such entry or more than one, or an entry whose
    readings the band rule refuses.
    """
    step, reltol = setting
    found = []
    for index, entry in enumerate(entries):
        try:
            matches = (entry["netlist"] == digest and entry["corner"] == corner
                       and _same(float(entry["step"]), step)
                       and _same(float(entry["reltol"]), reltol))
        except (KeyError, TypeError, ValueError) as error:
            raise PostError(f"{where}: band entry {index + 1} is garbled: {error!r}") from None
        if matches:
            found.append(entry)
    named = f"netlist {digest} at {corner} on a {step:.6g} s grid at reltol {reltol:.6g}"
    if not found:
        raise PostError(f"{where}: no band is known for {named}, so the floor study must "
                        f"read that netlist first (DR-47)")
    if len(found) > 1:
        raise PostError(f"{where}: {len(found)} bands are given for {named}")

    result = {}
    for figure in FIGURES:
        for path in paths:
            try:
                result[figure, path] = bands.band(found[0][figure][path])
            except (KeyError, TypeError) as error:
                raise PostError(f"{where}: the band of {named} has no readings of "
                                f"{figure} on {path}: {error!r}") from None
            except bands.BandError as error:
                raise PostError(f"{where}: {figure} on {path} of {named}: {error}") from None
    return result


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


def arguments_of(argv):
    parser = argparse.ArgumentParser(description="two-tone IIP3 from a coherent FFT window",
                                     allow_abbrev=False)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or ".")
    parser.add_argument("--trace", default=TRACE, metavar="FILE")
    parser.add_argument("--deck", default=DECK, metavar="FILE")
    parser.add_argument("--level", type=finite, metavar="DBM")
    parser.add_argument("--lo", type=positive, metavar="HZ")
    parser.add_argument("--tones", type=positive, nargs=2, metavar="HZ")
    parser.add_argument("--window", type=positive, metavar="SECONDS")
    parser.add_argument("--paths", nargs="+", default=list(PATHS), metavar="NAME")
    parser.add_argument("--bands", default=BANDS, metavar="FILE")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), metavar="FILE")
    parser.add_argument("--log", metavar="FILE")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)

    if not arguments.corner:
        parser.error("no corner is given and SIGNOFF_CORNER is not set")
    arguments.netlist = arguments.netlist or os.path.join(arguments.folder, NETLIST)
    arguments.log = arguments.log or os.path.join(arguments.folder, LOG)

    if len(set(arguments.paths)) < len(arguments.paths):
        parser.error(f"a path is given twice: {' '.join(arguments.paths)}")
    if "time" in arguments.paths:
        parser.error("time is the scale, not a path")
    given = (arguments.level, arguments.lo, arguments.tones, arguments.window)
    if any(value is None for value in given):
        try:
            bench = read_deck(arguments.deck)
        except PostError as error:
            parser.error(str(error))
        arguments.level = bench.level if arguments.level is None else arguments.level
        arguments.lo = bench.lo if arguments.lo is None else arguments.lo
        arguments.tones = list(bench.tones) if arguments.tones is None else arguments.tones
        arguments.window = bench.window if arguments.window is None else arguments.window
    try:
        arguments.plan = plan(arguments.lo, tuple(arguments.tones))
    except PostError as error:
        parser.error(str(error))
    return arguments


def main(argv=None):
    arguments = arguments_of(argv)
    path = os.path.join(arguments.folder, arguments.trace)
    try:
        readings = analyse(path, arguments.level, arguments.plan, arguments.window,
                           arguments.paths)
        setting = read_setting(arguments.log)
        digest = read_netlist(arguments.netlist)
        band = band_of(read_bands(arguments.bands), digest, arguments.corner, setting,
                       arguments.paths, arguments.bands)
    except PostError as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1

    # Every figure is known before the first is printed, so a failure
    # leaves no iip3_dbm line behind.
    frequency_plan = arguments.plan
    sides = f"{frequency_plan.im3_low / 1e3:g} and {frequency_plan.im3_high / 1e3:g} kHz"
    for name, each in zip(arguments.paths, readings):
        im3 = ", ".join(f"{value:.3f}" for value in each.iip3_im3_sides())
        bound = ", ".join(f"{value:.3f}" for value in each.iip3_bound_sides())
        print(f"iip3_post: {name} at {each.power:g} dBm per tone: IIP3 from IM3 {im3} dBm "
              f"and with the IM5 bound {bound} dBm at {sides}", file=sys.stderr)
        print(f"iip3_post: {name} on netlist {digest} at {arguments.corner}, grid "
              f"{setting[0]:.6g} s, reltol {setting[1]:.6g}: band "
              f"{band['iip3_dbm', name]:.3f} dB with the bound and "
              f"{band['iip3_im3_dbm', name]:.3f} dB from IM3", file=sys.stderr)
        print(f"iip3_dbm = {each.iip3_bound:.3f}")
        print(f"iip3_im3_dbm = {each.iip3_im3:.3f}")
        print(f"iip3_band_db = {band['iip3_dbm', name]:.3f}")
        print(f"iip3_im3_band_db = {band['iip3_im3_dbm', name]:.3f}")
        guarded = bands.Banded(each.iip3_bound, band["iip3_dbm", name]).guarded
        guarded_im3 = bands.Banded(each.iip3_im3, band["iip3_im3_dbm", name]).guarded
        print(f"iip3_guarded_dbm = {guarded:.3f}")
        print(f"iip3_im3_guarded_dbm = {guarded_im3:.3f}")
        print(f"im3_dbc = {each.im3_dbc:.3f}")
        print(f"im5_dbc = {each.im5_dbc:.3f}")
        print(f"swing_v = {each.swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
