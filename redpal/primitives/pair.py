# ----------------------------------------------------------------------
# pair.py     common-centroid differential pair with dummies
# ----------------------------------------------------------------------
from redpal import cells, place
from redpal.devices.mos import DOWN, UP, check_size
from redpal.guard_ring import ring_around
from redpal.primitives.rows import (
    check_given,
    check_rows,
    draw_units,
    place_units,
    row_pitch,
    unit_pattern,
    unit_pitch,
)

UNITS            = 2
DUMMIES          = 1

# Lower row as the one-row pair draws it, upper row with A and B exchanged
ORDERS           = (["da", "db"], ["db", "da"])
SIDES            = ({"ga": UP, "gb": DOWN}, {"gb": UP, "ga": DOWN})
LINKS            = {"da": [("left", 0)], "db": [("right", 0)]}
DRAINS           = {"A": "da", "B": "db"}
GATES            = {"A": "ga", "B": "gb"}
SWAP             = {"A": "B", "B": "A"}


def pair_pattern(units, dummies=DUMMIES, rows=1):
    """Default pattern of units A and B each in one row or two, dummies at each row end.

    Raises PatternError for a count with no common centroid in those rows.
    """
    return unit_pattern({"A": units, "B": units}, rows, dummies, SWAP)


def _pair_pattern(pattern, units, dummies, rows, width):
    """Return the pattern to draw and its finger width, refusing contradictions."""
    if pattern is None:
        return place_units({"A": UNITS if units is None else units,
                            "B": UNITS if units is None else units},
                           1 if rows is None else rows,
                           DUMMIES if dummies is None else dummies, width, SWAP)

    pattern = place.as_pattern(pattern)
    check_rows(pattern, "diff_pair")
    if set(pattern.letters()) != {"A", "B"}:
        raise place.PatternError(f"diff_pair needs units of A and B only, got '{pattern}'")

    check_given(pattern, rows, dummies)
    counts = pattern.counts()
    if units is not None and counts != {"A": units, "B": units}:
        raise place.PatternError(
            f"units={units!r} disagrees with pattern '{pattern}', which holds "
            f"{counts['A']} A and {counts['B']} B units; give one or the other")
    return pattern, width


def diff_pair(layout, kind="nfet_01v8", width=1000, length=150, units=None, dummies=None,
              pattern=None, rows=None):
    """Two matched devices A and B sharing the source s, in common centroid.

    layout: the klayout.db.Layout to draw into
    kind: "nfet_01v8" or "pfet_01v8"
    width: of one finger (nm)
    length: of the gate (nm)
    units: units per device, default 2; a unit is two fingers around one drain
    dummies: dummy units at each end of every row, default 1
    pattern: one or two rows of A, B and end dummies D, as a place.Pattern
        or its string such as "DABBAD" or "DABBAD/DBAABD", in place of
        units, dummies and rows
    rows: rows of units, 1 (default) or 2

    An odd units count has no common centroid in one row or two, so it is
    drawn as twice as many units of half the finger width (DR-30). Two rows
    share one ring. The upper row is the lower turned half a turn with A and
    B exchanged, so da, db, ga and gb each carry one bus or bar of each kind.

    Ports: da and db (met2 buses), ga and gb (met1 pads), s (met1 bus) and
    b (met1 ring bar), all on the lower row. Returns (cell, ports).
    placement() gives the record, whose row pitch is the distance between
    the two rows' diffusions (nm).

    Raises PatternError for bad units, dummies or rows, for an odd count
    whose width does not halve to a legal width on the 5 nm grid, for a
    pattern that is not one or two rows of A, B and end dummies or fails
    the exact centroid test at the drawn pitches, and for units, dummies
    or rows that disagree with a pattern given beside them. Raises
    DeviceError for a bad kind or size and CellError for a taken cell
    name. Nothing is drawn when it raises.
    """
    device = check_size(kind, width, length, 1)
    pattern, width = _pair_pattern(pattern, units, dummies, rows, width)
    check_size(kind, width, length, 1)
    pitch_y = unit_pitch(length) if pattern.row_count == 1 else row_pitch(width, len(ORDERS[0]))
    place.check_common_centroid(pattern, unit_pitch(length), pitch_y)

    name = f"diff_pair_{kind}_w{width}_l{length}_{str(pattern).replace('/', '_')}"
    found = cells.cached(layout, name)
    if found is not None:
        return found

    def draw(cell):
        drawn = draw_units(cell, kind, width, length, pattern, DRAINS, GATES, ORDERS, SIDES,
                           {"left": DOWN, "right": UP}, LINKS)
        ports = dict(drawn.ports)
        ports["b"] = ring_around(cell, device.ring, drawn.dummy_pads)
        return ports, place.Placement(pattern, unit_pitch(length), pitch_y)

    return cells.create(layout, name, draw)


def placement(layout, cell):
    """The placement record of a cell that diff_pair or current_mirror drew in this layout.

    Raises CellError for any other cell.
    """
    return cells.record(layout, cell, "diff_pair or current_mirror")
