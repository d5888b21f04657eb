# ----------------------------------------------------------------------
# diff_pair.py   common-centroid differential pair with dummies
# ----------------------------------------------------------------------
from redpal import place
from redpal.devices.mos import DOWN, REGION, UP, DeviceError, check_size, draw_row
from redpal.guard_ring import ring_around

FINGERS_PER_UNIT = 2


def unit_pitch(length):
    return FINGERS_PER_UNIT * (length + REGION)


def pair_pattern(units, dummies=1):
    """Default one-row pattern: units of A and of B, dummy units at both ends."""
    return place.common_centroid_row({"A": units, "B": units}, dummies=dummies)


def diff_pair(layout, kind="nfet_01v8", width=1000, length=150, units=2, dummies=1, pattern=None):
    """Two matched devices A and B sharing the source s, in common centroid.

    A unit is two fingers around one drain. Ports da, db, ga, gb, s and b.
    pattern may be given as a place.Pattern or its string; it must be one
    row of A, B and dummy units and must pass the exact centroid test.
    """
    device = check_size(kind, width, length, 1)
    if pattern is None:
        pattern = pair_pattern(units, dummies)
    elif isinstance(pattern, str):
        pattern = place.Pattern.parse(pattern)
    elif not isinstance(pattern, place.Pattern):
        raise place.PatternError(f"pattern must be a Pattern or its string, got {pattern!r}")
    if pattern.row_count != 1:
        raise place.PatternError(f"diff_pair draws one row of units, got {pattern.row_count} rows in {pattern}")
    if set(pattern.letters()) != {"A", "B"}:
        raise place.PatternError(f"diff_pair needs units of A and B only, got {pattern}")
    row = pattern.rows[0]
    inner = row.strip(place.DUMMY)
    if place.DUMMY in inner:
        raise place.PatternError(f"dummy units may stand only at the ends of {pattern}")
    place.check_common_centroid(pattern, unit_pitch(length), unit_pitch(length))

    name = f"diff_pair_{kind}_w{width}_l{length}_{str(pattern).replace('/', '_')}"
    cell = layout.cell(name)
    if cell is not None:
        return cell, _PORTS[(id(layout), name)]

    gates, regions = [], ["s"]
    for letter in row:
        if letter == place.DUMMY:
            gates += [None, None]
            regions += ["s", "s"]
        else:
            gate = "g" + letter.lower()
            gates += [gate, gate]
            regions += ["d" + letter.lower(), "s"]

    cell = layout.create_cell(name)
    try:
        drawn = draw_row(cell, kind, width, length, gates, regions, {"ga": UP, "gb": DOWN},
                         ["da", "db"], "s", {"left": DOWN, "right": UP})
        ports = dict(drawn.ports)
        ports["b"] = ring_around(cell, device.ring, drawn.dummy_pads)
    except Exception:
        layout.delete_cell(cell.cell_index())
        raise
    record = place.Placement(pattern, unit_pitch(length), unit_pitch(length))
    _PORTS[(id(layout), name)] = ports
    _RECORDS[(id(layout), name)] = record
    return cell, ports


_PORTS = {}
_RECORDS = {}


def placement(layout, cell):
    """The placement record of a pair drawn in this layout."""
    try:
        return _RECORDS[(id(layout), cell.name)]
    except KeyError:
        raise DeviceError(f"cell {cell.name} was not drawn by diff_pair in this layout") from None
