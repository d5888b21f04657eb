# ----------------------------------------------------------------------
# bands.py      a simulator setting's band and banded comparisons
# ----------------------------------------------------------------------
"""The band rule of REDPAL Architecture, section 5.5 (DR-45, DR-47).

A setting is read five times on one netlist at one corner: its own run,
runs three and nine times tighter in step, and runs three and nine times
tighter in reltol at its own step. The spread of the five is the band.
"""

import hashlib
import math
import re
from dataclasses import dataclass
from enum import Enum

READINGS = ("own", "step/3", "step/9", "reltol/3", "reltol/9")


class BandError(ValueError):
    """A set of readings, a band or a netlist that cannot be judged."""


# ----------------------------------------------------------------------
# Band of one setting
# ----------------------------------------------------------------------


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BandError(f"the reading {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise BandError(f"the reading {name} is {value}")
    return float(value)


def band(readings):
    """Band (the figure's unit) of one setting from its five readings.

    readings maps each name of READINGS to a number. Refuses a missing,
    extra, unparsed or non-finite reading, naming it.
    """
    if not isinstance(readings, dict):
        raise BandError(f"the readings are not named: {readings!r}")
    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise BandError(f"the reading {', '.join(missing)} is missing")
    extra = [str(name) for name in readings if name not in READINGS]
    if extra:
        raise BandError(f"the reading {', '.join(extra)} is not one of {', '.join(READINGS)}")
    values = [_number(name, readings[name]) for name in READINGS]
    return max(values) - min(values)


# ----------------------------------------------------------------------
# Banded readings and their comparison
# ----------------------------------------------------------------------


class Verdict(Enum):
    MET       = "met"
    MISSED    = "missed"
    UNDECIDED = "undecided"

    @property
    def passed(self):
        return self is Verdict.MET


@dataclass(frozen=True)
class Banded:
    """A reading and the band of the setting that made it."""

    value: float
    band:  float

    def __post_init__(self):
        _number("value", self.value)
        if _number("band", self.band) < 0:
            raise BandError(f"the band {self.band} is negative")

    @property
    def guarded(self):
        """The reading less its band, as a row of a lower limit judges it."""
        return self.value - self.band


def exceeds(first, second):
    """True where first lies above second by more than twice the larger band."""
    return first.value - second.value > 2 * max(first.band, second.band)


def compare(first, second, tolerance):
    """Verdict on whether two banded readings agree within tolerance.

    MET where the difference stays within tolerance by more than twice the
    larger band, MISSED where it passes tolerance by more than that, and
    UNDECIDED otherwise or where the larger band exceeds tolerance.
    """
    tolerance = _number("tolerance", tolerance)
    if tolerance < 0:
        raise BandError(f"the tolerance {tolerance} is negative")
    wider = max(first.band, second.band)
    if wider > tolerance:
        return Verdict.UNDECIDED
    difference = abs(first.value - second.value)
    if difference + 2 * wider <= tolerance:
        return Verdict.MET
    if difference - 2 * wider > tolerance:
        return Verdict.MISSED
    return Verdict.UNDECIDED


# ----------------------------------------------------------------------
# Netlist digest
# ----------------------------------------------------------------------


def subcircuits(text):
    """Each .subckt of a netlist by name, as its lines in lower case with
    single spaces, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", line)[0]
        if line.startswith("+"):
            if not lines:
                raise BandError(f"a continuation opens the netlist: {raw}")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise BandError(f"a .subckt inside {current} or without a name: {line}")
            current = words[1]
            if current in found:
                raise BandError(f"the subcircuit {current} is defined twice")
            found[current] = []
        if current is not None:
            found[current].append(" ".join(words))
        if words[0] == ".ends":
            current = None
    if current is not None:
        raise BandError(f"the subcircuit {current} has no .ends")
    return found


def netlist_digest(text):
    """Digest (16 hex digits) of the subcircuits of a netlist or deck, in
    name order, so that the order, case, spacing and comments of the
    cells do not change it. Refuses a text without a subcircuit."""
    found = subcircuits(text)
    if not found:
        raise BandError("the netlist holds no subcircuit")
    joined = "\n".join("\n".join(found[name]) for name in sorted(found))
    return hashlib.sha256(joined.encode()).hexdigest()[:16]
