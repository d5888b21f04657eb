# ----------------------------------------------------------------------
# mirror.py   common-centroid current mirror with dummies
# ----------------------------------------------------------------------
import re

from redpal import cells, place
from redpal.devices.mos import DOWN, UP, check_size
from redpal.guard_ring import ring_around
from redpal.primitives.rows import (
    check_given,
    check_rows,
    draw_units,
    place_units,
    row_pitch,
    unit_pitch,
)

DUMMIES          = 1

# The reference is A and the outputs follow in order. D marks a dummy.
LETTERS          = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


def mirror_ratios(ratios):
    """Return the unit counts of a ratio set as a tuple, reference first.

    ratios: whole numbers of units, reference first, as a list or tuple
        such as (1, 4) or as text such as "1:2:2"

    Raises PatternError, quoting the ratios, for anything but 2 to 25
    whole numbers of at least 1.
    """
    if isinstance(ratios, str):
        parts = [part.strip() for part in ratios.split(":")]
        if not all(re.fullmatch(r"[0-9]+", part) for part in parts):
            raise place.PatternError(
                f"ratios '{ratios}' are not whole numbers joined by ':', such as '1:4'")
        values = [int(part) for part in parts]
    elif isinstance(ratios, (list, tuple)):
        values = list(ratios)
    else:
        raise place.PatternError(
            f"ratios must be a list of whole numbers or text such as '1:4', not {ratios!r}")

    if len(values) < 2:
        raise place.PatternError(f"ratios {ratios!r} need a reference and at least one output")
    if len(values) > len(LETTERS):
        raise place.PatternError(f"ratios {ratios!r} name {len(values)} devices, more than {len(LETTERS)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise place.PatternError(
                f"ratios {ratios!r} hold {value!r}, which is not a whole number of at least 1")
    return tuple(values)


def _mirror_pattern(pattern, ratios, rows, dummies, width):
    """Return the pattern to draw and its finger width, refusing contradictions."""
    if pattern is None:
        if ratios is None:
            raise place.PatternError("current_mirror needs ratios such as (1, 4), or a pattern")
        counts = dict(zip(LETTERS, mirror_ratios(ratios)))
        return place_units(counts, 1 if rows is None else rows,
                           DUMMIES if dummies is None else dummies, width, _swap(len(counts) - 1))

    pattern = place.as_pattern(pattern)
    check_rows(pattern, "current_mirror")
    letters = pattern.letters()
    if len(letters) < 2 or "".join(letters) != LETTERS[:len(letters)]:
        raise place.PatternError(
            f"current_mirror needs A for the reference and B, C, E and on for the outputs, "
            f"in order, got {', '.join(letters)} in '{pattern}'")

    check_given(pattern, rows, dummies)
    counts = pattern.counts()
    if ratios is not None and mirror_ratios(ratios) != tuple(counts[letter] for letter in letters):
        raise place.PatternError(
            f"ratios {ratios!r} disagree with pattern '{pattern}', which holds "
            f"{':'.join(str(counts[letter]) for letter in letters)} units; give one or the other")
    return pattern, width


def _swap(outputs):
    """Output letters that exchange places between two rows: first with last, and inward."""
    letters = LETTERS[1:outputs + 1]
    return {letter: partner for letter, partner in zip(letters, reversed(letters)) if letter != partner}


def _links(outputs):
    """Where two rows are linked: first and last output at equal columns on either side.

    The reference, and a middle output that maps to itself, are linked
    at both sides, so the links stay symmetric under the half turn.
    """
    links = {"dr": [("left", 0), ("right", 0)]}
    count = len(outputs)
    for index in range(count // 2):
        links[outputs[index]] = [("left", index + 1)]
        links[outputs[count - 1 - index]] = [("right", index + 1)]
    if count % 2:
        links[outputs[count // 2]] = [("left", count // 2 + 1), ("right", count // 2 + 1)]
    return links


def current_mirror(layout, kind="nfet_01v8", width=1000, length=150, ratios=None, rows=None,
                   dummies=None, pattern=None):
    """A diode-connected reference and its outputs sharing the source s, in common centroid.

    layout: the klayout.db.Layout to draw into
    kind: "nfet_01v8" or "pfet_01v8"
    width: of one finger (nm)
    length: of the gate (nm)
    ratios: units of the reference and of each output, such as (1, 4) or
        "1:2:2"; a unit is two fingers around one drain
    rows: rows of units, 1 (default) or 2
    dummies: dummy units at each end of every row, default 1
    pattern: one or two rows of device letters and end dummies D, as a
        place.Pattern or its string such as "DBBABBD", in place of ratios,
        rows and dummies. A is the reference and B, C, E, F and on are the
        outputs in order.

    Counts with no common centroid, when one is odd, are drawn as twice as
    many units of half the finger width (DR-30), so 1:1 becomes two units a
    side. All gates share the reference drain. In two rows the upper row is
    the lower turned half a turn with the outputs' buses in reverse order,
    so that matched outputs such as those of 1:2:2 see equal wiring.

    Ports: dr (met2 bus of the reference drain, which is also the gate),
    d1, d2 and on (met2 buses of the outputs), s (met1 bus) and b (met1
    ring bar), all on the lower row. Returns (cell, ports). placement()
    gives the record, whose row pitch is the distance between the two rows'
    diffusions (nm).

    Raises PatternError, quoting the ratios or counts, for an empty or
    garbled ratio set, bad rows or dummies, counts with no placement even
    as half-width units or whose width does not halve to a legal width on
    the 5 nm grid, a pattern that is not one or two rows of A, B and on
    with end dummies or fails the exact centroid test at the drawn pitches,
    and ratios, rows or dummies that disagree with a pattern given beside
    them. Raises DeviceError for a bad kind or size and CellError for a
    taken cell name. Nothing is drawn when it raises.
    """
    device = check_size(kind, width, length, 1)
    pattern, width = _mirror_pattern(pattern, ratios, rows, dummies, width)
    check_size(kind, width, length, 1)

    letters = pattern.letters()
    outputs = [f"d{index}" for index in range(1, len(letters))]
    drains = dict(zip(letters, ["dr"] + outputs))
    gates = {letter: "g" for letter in letters}
    orders = (["dr"] + outputs, ["dr"] + outputs[::-1])
    pitch_y = unit_pitch(length) if pattern.row_count == 1 else row_pitch(width, len(letters))
    place.check_common_centroid(pattern, unit_pitch(length), pitch_y)

    name = f"current_mirror_{kind}_w{width}_l{length}_{str(pattern).replace('/', '_')}"
    found = cells.cached(layout, name)
    if found is not None:
        return found

    def draw(cell):
        drawn = draw_units(cell, kind, width, length, pattern, drains, gates, orders,
                           ({"g": UP}, {"g": UP}), {"left": DOWN, "right": DOWN},
                           _links(outputs), diode="dr")
        ports = {net: port for net, port in drawn.ports.items() if net != "g"}
        ports["b"] = ring_around(cell, device.ring, drawn.dummy_pads)
        return ports, place.Placement(pattern, unit_pitch(length), pitch_y)

    return cells.create(layout, name, draw)
