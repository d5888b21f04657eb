# ----------------------------------------------------------------------
# pair.py     common-centroid differential pair with dummies
# ----------------------------------------------------------------------
from redpal import cells, place
from redpal.devices.mos import DOWN, REGION, UP, check_size, draw_row
from redpal.guard_ring import ring_around

FINGERS_PER_UNIT = 2
UNITS            = 2
DUMMIES          = 1


def unit_pitch(length):
    """Pitch of one pair unit of two fingers around a drain (nm), for a gate length (nm)."""
    return FINGERS_PER_UNIT * (length + REGION)


def pair_pattern(units, dummies=DUMMIES):
    """Default one-row pattern of units A and B each, with dummies at both ends.

    Raises PatternError for a count with no one-row common centroid.
    """
    return place.common_centroid_row({"A": units, "B": units}, dummies=dummies)


def _end_dummies(row):
    return len(row) - len(row.lstrip(place.DUMMY)), len(row) - len(row.rstrip(place.DUMMY))


def _pair_pattern(pattern, units, dummies):
    """Return the pattern to draw, refusing one that units or dummies contradict."""
    if pattern is None:
        return pair_pattern(UNITS if units is None else units,
                            DUMMIES if dummies is None else dummies)

    if isinstance(pattern, str):
        pattern = place.Pattern.parse(pattern)
    elif not isinstance(pattern, place.Pattern):
        raise place.PatternError(f"pattern must be a Pattern or its string, got {pattern!r}")
    if pattern.row_count != 1:
        raise place.PatternError(f"diff_pair draws one row of units, got {pattern.row_count} rows in '{pattern}'")
    if set(pattern.letters()) != {"A", "B"}:
        raise place.PatternError(f"diff_pair needs units of A and B only, got '{pattern}'")

    row = pattern.rows[0]
    if place.DUMMY in row.strip(place.DUMMY):
        raise place.PatternError(f"dummy units may stand only at the ends of '{pattern}'")
    counts = pattern.counts()
    if units is not None and counts != {"A": units, "B": units}:
        raise place.PatternError(
            f"units={units!r} disagrees with pattern '{pattern}', which holds "
            f"{counts['A']} A and {counts['B']} B units; give one or the other")
    if dummies is not None and _end_dummies(row) != (dummies, dummies):
        left, right = _end_dummies(row)
        raise place.PatternError(
            f"dummies={dummies!r} disagrees with pattern '{pattern}', which has "
            f"{left} and {right} dummy units at its ends; give one or the other")
    return pattern


def diff_pair(layout, kind="nfet_01v8", width=1000, length=150, units=None, dummies=None,
              pattern=None):
    """Two matched devices A and B sharing the source s, in common centroid.

    layout: the klayout.db.Layout to draw into
    kind: "nfet_01v8" or "pfet_01v8"
    width: of one finger (nm)
    length: of the gate (nm)
    units: units per device, default 2; a unit is two fingers around one drain
    dummies: dummy units at each end of the row, default 1
    pattern: one row of A, B and end dummies D, as a place.Pattern or its
        string such as "DABBAD", in place of units and dummies

    Ports: da and db (met2 buses), ga and gb (met1 pads), s (met1 bus) and
    b (met1 ring bar). Returns (cell, ports). placement() gives the record.

    Raises PatternError for a count with no one-row common centroid, a
    pattern that is not one row of A, B and end dummies or fails the exact
    centroid test, and units or dummies that disagree with a pattern given
    beside them. Raises DeviceError for a bad kind or size and CellError
    for a taken cell name. Nothing is drawn when it raises.
    """
    device = check_size(kind, width, length, 1)
    pattern = _pair_pattern(pattern, units, dummies)
    place.check_common_centroid(pattern, unit_pitch(length), unit_pitch(length))

    name = f"diff_pair_{kind}_w{width}_l{length}_{str(pattern).replace('/', '_')}"
    found = cells.cached(layout, name)
    if found is not None:
        return found

    gates, regions = [], ["s"]
    for letter in pattern.rows[0]:
        if letter == place.DUMMY:
            gates += [None, None]
            regions += ["s", "s"]
        else:
            gate = "g" + letter.lower()
            gates += [gate, gate]
            regions += ["d" + letter.lower(), "s"]

    def draw(cell):
        drawn = draw_row(cell, kind, width, length, gates, regions, {"ga": UP, "gb": DOWN},
                         ["da", "db"], "s", {"left": DOWN, "right": UP})
        ports = dict(drawn.ports)
        ports["b"] = ring_around(cell, device.ring, drawn.dummy_pads)
        return ports, place.Placement(pattern, unit_pitch(length), unit_pitch(length))

    return cells.create(layout, name, draw)


def placement(layout, cell):
    """The placement record of a pair that diff_pair drew in this layout.

    Raises CellError for any other cell.
    """
    return cells.record(layout, cell, "diff_pair")
