# ----------------------------------------------------------------------
# rows.py     matched units in one row or two
# ----------------------------------------------------------------------
"""Units of matched devices drawn in one row, or in two rows.

A unit is two fingers around one drain. Two rows share one source net s.
The upper row is the lower row turned half a turn, with the bus levels
and gate sides of matched nets exchanged, so each matched net gets one
bus and one gate bar of each kind. The rows are joined by met3 links at
the bus ends and over the middle, and gate pads by met1 at the sides.
"""

import klayout.db as db

from redpal import place
from redpal.contacts import CUTS, shape
from redpal.devices.mos import (
    BUS_FIRST,
    BUS_HEIGHT,
    BUS_PITCH,
    REGION,
    UP,
    DeviceError,
    Row,
    draw_row,
)
from redpal.rules import rule
from redpal.views import Port

FINGERS_PER_UNIT = 2
MOST_ROWS        = 2

# ----------------------------------------------------------------------
# Link sizes
# ----------------------------------------------------------------------

VIA              = CUTS["via"]
VIA2             = CUTS["via2"]
PAD_X            = VIA2.size // 2 + VIA2.below_end      # met2 pad half width
PAD_Y            = VIA2.size // 2 + VIA2.below_all      # met2 pad half height
STRAP            = VIA2.size // 2 + VIA2.above_all      # met3 strap half width
LINK_PITCH       = 2 * STRAP + rule("met3.2")

# A via2 pad on any bus clears the buses and pads beside it
ROW_BUS_PITCH    = 2 * PAD_Y + rule("met2.2")

# Innermost bus centres of two rows, so strips from both may share a column
MIDDLE           = 2 * (VIA.size // 2 + VIA.below_end) + rule("met1.2")

# ----------------------------------------------------------------------
# Pitches
# ----------------------------------------------------------------------


def unit_pitch(length):
    """Pitch of one unit of two fingers around a drain (nm), for a gate length (nm)."""
    return FINGERS_PER_UNIT * (length + REGION)


def row_pitch(width, buses):
    """Pitch of two rows (nm), for a finger width (nm) and the drain buses of one row."""
    top = BUS_FIRST + BUS_HEIGHT // 2 + (buses - 1) * ROW_BUS_PITCH
    return width + 2 * top + MIDDLE


# ----------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------


def _check_row_count(rows):
    if isinstance(rows, bool) or not isinstance(rows, int) or not 1 <= rows <= MOST_ROWS:
        raise place.PatternError(f"rows must be 1 or 2, not {rows!r}")


def _show(counts):
    return ":".join(str(units) for units in counts.values())


def _turned(counts, swap):
    """Return two rows, upper first, each the other turned with letters swapped, or None.

    The lower row is a one-row centroid of half of every count. Turning it
    and swapping a letter for its partner of equal count keeps every
    centroid at the centre. None means the counts do not allow it.
    """
    if any(units % 2 for units in counts.values()):
        return None
    if any(counts.get(swap.get(letter, letter)) != units for letter, units in counts.items()):
        return None
    try:
        lower = place.common_centroid_row({letter: units // 2 for letter, units in counts.items()},
                                          dummies=0).rows[0]
    except place.PatternError:
        return None
    upper = "".join(swap.get(letter, letter) for letter in reversed(lower))
    return [upper, lower]


def unit_pattern(counts, rows=1, dummies=1, swap=None):
    """Return a common-centroid pattern of one or two rows, dummies at each row end.

    counts: device letter to units
    rows: 1 or 2
    dummies: dummy units at each end of every row
    swap: letters that exchange places between two rows, each to its
        partner, such as {"A": "B", "B": "A"}

    Two rows are the lower row turned with swapped letters where the
    counts allow it, as ABBA over BAAB, and otherwise a centred grid.

    Raises PatternError for bad counts, rows or dummies and for counts
    with no placement in those rows.
    """
    place.check_counts(counts)
    _check_row_count(rows)
    place.check_whole(dummies, "dummies", least=0)
    if rows == 1:
        return place.common_centroid_row(counts, dummies=dummies)

    body = _turned(counts, swap or {})
    if body is None:
        body = place.common_centroid_grid(counts, rows, dummies=0).rows
    pad = place.DUMMY * dummies
    return place.Pattern([pad + row + pad for row in body])


def place_units(counts, rows, dummies, width, swap=None):
    """Return (pattern, finger width in nm) for unit counts in one row or two.

    counts: device letter to units, in letter order
    rows: 1 or 2
    dummies: dummy units at each end of every row
    width: of one finger (nm)
    swap: as unit_pattern takes it

    Counts with no placement, when one of them is odd, are placed again
    as twice as many units of half the finger width (DR-30).

    Raises PatternError, quoting the counts, for bad counts, rows or
    dummies, and for counts that have no placement even when doubled or
    whose width does not halve to a legal width on the 5 nm grid.
    """
    place.check_counts(counts)
    _check_row_count(rows)
    place.check_whole(dummies, "dummies", least=0)

    try:
        return unit_pattern(counts, rows, dummies, swap), width
    except place.PatternError as error:
        if not any(units % 2 for units in counts.values()):
            raise
        reason = str(error)

    where = "one row" if rows == 1 else f"{rows} rows"
    half = width // 2
    least = rule("diff/tap.2")
    if width % 10 or half < least:
        raise place.PatternError(
            f"counts {_show(counts)} have no common-centroid placement in {where} "
            f"({reason}), and width {width} nm does not halve to {least} nm or more "
            f"on the 5 nm grid for twice as many units")

    doubled = {letter: 2 * units for letter, units in counts.items()}
    try:
        return unit_pattern(doubled, rows, dummies, swap), half
    except place.PatternError as error:
        raise place.PatternError(
            f"counts {_show(counts)} have no common-centroid placement in {where}, "
            f"nor as {_show(doubled)} half-width units: {error}") from None


def end_dummies(row):
    """Dummy units at the left and right end of one row's text."""
    return len(row) - len(row.lstrip(place.DUMMY)), len(row) - len(row.rstrip(place.DUMMY))


def check_rows(pattern, owner):
    """Refuse a pattern that cannot be drawn as rows of units.

    owner: the generator's name, for the message

    Raises PatternError for more than two rows, a dummy between device
    units and a row of dummies only.
    """
    if pattern.row_count > MOST_ROWS:
        raise place.PatternError(
            f"{owner} draws one or two rows of units, got {pattern.row_count} rows in '{pattern}'")
    for row in pattern.rows:
        inside = row.strip(place.DUMMY)
        if not inside:
            raise place.PatternError(f"row '{row}' of '{pattern}' holds dummies only")
        if place.DUMMY in inside:
            raise place.PatternError(f"dummy units may stand only at the ends of each row of '{pattern}'")


def check_given(pattern, rows, dummies):
    """Refuse rows or dummies given beside a pattern that they disagree with.

    rows: row count, or None; dummies: dummy units at each end, or None

    Raises PatternError quoting the pattern.
    """
    if rows is not None and rows != pattern.row_count:
        raise place.PatternError(
            f"rows={rows!r} disagrees with pattern '{pattern}', which has "
            f"{pattern.row_count} rows; give one or the other")
    ends = {end_dummies(row) for row in pattern.rows}
    if dummies is not None and ends != {(dummies, dummies)}:
        left, right = end_dummies(pattern.rows[0])
        raise place.PatternError(
            f"dummies={dummies!r} disagrees with pattern '{pattern}', which has "
            f"{left} and {right} dummy units at the ends of its first row; give one or the other")


# ----------------------------------------------------------------------
# One row
# ----------------------------------------------------------------------


def fingers(row, drain, gate):
    """Return (gates, regions) as draw_row takes them, for one row of unit letters.

    drain, gate: each device letter to its drain net and gate net. A
    dummy unit has no gate net and both its regions on s.
    """
    gates, regions = [], ["s"]
    for letter in row:
        if letter == place.DUMMY:
            gates += [None, None]
            regions += ["s", "s"]
        else:
            gates += [gate[letter], gate[letter]]
            regions += [drain[letter], "s"]
    return gates, regions


def _tie(cell, row, gate, drain):
    """Join the lowest drain bus to the up gate pad, left of the row, met1 to met2."""
    pad = row.ports[gate].box
    bus = row.ports[drain].box
    if bus.bottom >= pad.bottom:
        raise DeviceError(f"drain {drain} must take the lowest bus to reach gate pad {gate}")
    centre = pad.center().x
    middle = (bus.bottom + bus.top) // 2
    half = VIA.size // 2
    cut = db.Box(centre - half, middle - half, centre + half, middle + half)
    shape(cell, "via", cut)
    shape(cell, "met1", db.Box(cut.left - VIA.below_end, bus.bottom, cut.right + VIA.below_end, pad.top))
    shape(cell, "met2", db.Box(cut.left - VIA.above_end, bus.bottom, bus.left, bus.top))


def _draw_one(cell, kind, width, length, text, drain, gate, order, sides, dummy_sides, diode,
              bus_pitch):
    gates, regions = fingers(text, drain, gate)
    row = draw_row(cell, kind, width, length, gates, regions, sides, order, "s", dummy_sides,
                   bus_pitch=bus_pitch)
    if diode is not None:
        up = [net for net, side in sides.items() if side == UP]
        if not up:
            raise DeviceError(f"drain {diode} is tied to a gate, but no gate leaves up")
        _tie(cell, row, up[0], diode)
    return row


def _moved(row, trans):
    ports = {name: Port(port.net, port.metal, port.box.transformed(trans))
             for name, port in row.ports.items()}
    return Row(row.diff.transformed(trans), ports,
               [(pad.transformed(trans), side) for pad, side in row.dummy_pads])


# ----------------------------------------------------------------------
# One row or two
# ----------------------------------------------------------------------


def draw_units(cell, kind, width, length, pattern, drain, gate, orders, sides, dummy_sides,
               links=None, diode=None):
    """Draw a pattern's units in one row or two, with the shared source s.

    cell: the primitive's cell
    kind: "nfet_01v8" or "pfet_01v8"
    width: of one finger (nm)
    length: of the gate (nm)
    pattern: a place.Pattern that check_rows accepts
    drain, gate: each device letter to its drain net and gate net
    orders: the drain nets of the lower and of the upper row, lowest bus
        first, each row in its own frame
    sides: each row's gate nets to "up" or "down", as draw_row takes them
    dummy_sides: "left" and "right" to the side where that end's dummies
        are contacted, in each row's own frame
    links: each drain net to its met3 links between two rows, a list of
        ("left" or "right", column), columns counted outward from the
        bus ends
    diode: the drain net tied to each row's up gate pad, or None; it must
        take the lowest bus. Without it, each gate net's two pads are
        joined in met1 and must stand on one side of the rows.

    The lower row has its origin at the cell's. The upper row's diffusion
    starts row_pitch() above, and its up side faces the lower row's, so
    dummies contacted there are strapped sideways to the ring.

    Returns a Row with the lower row's ports, the lower row's diffusion
    and the dummy pads of both rows for ring_around. One row takes the
    first order and sides alone. Raises DeviceError as draw_row does.
    """
    rows = list(reversed(pattern.rows))
    if len(rows) == 1:
        return _draw_one(cell, kind, width, length, rows[0], drain, gate, orders[0], sides[0],
                         dummy_sides, diode, bus_pitch=BUS_PITCH)

    # The upper row is drawn right to left in a scratch cell, then turned into place
    layout = cell.layout()
    pitch = row_pitch(width, len(orders[0]))
    drawn = []
    for index, text in enumerate(rows):
        local = text if index == 0 else text[::-1]
        scratch = layout.create_cell(f"{cell.name}$row{index}")
        try:
            row = _draw_one(scratch, kind, width, length, local, drain, gate, orders[index],
                            sides[index], dummy_sides, diode, bus_pitch=ROW_BUS_PITCH)
            if index == 0:
                trans = db.Trans()
            else:
                trans = db.Trans(db.Trans.R180, db.Vector(row.diff.right, pitch + width))
            for layer in layout.layer_indexes():
                cell.shapes(layer).insert(scratch.shapes(layer), trans)
        finally:
            layout.delete_cell(scratch.cell_index())
        drawn.append(_moved(row, trans))

    # dummy straps, sideways where the rows face each other
    lower, upper = drawn
    middle = lower.diff.center().x
    pads = []
    for index, row in enumerate(drawn):
        for pad, side in row.dummy_pads:
            if side == UP:
                side = "left" if pad.center().x < middle else "right"
            elif index == 1:
                side = UP
            pads.append((pad, side))

    # links between the rows
    _link_drains(cell, lower, upper, links or {})
    _link_source(cell, lower, upper, middle)
    if diode is None:
        for net in sides[0]:
            _link_gates(cell, lower.ports[net].box, upper.ports[net].box)

    return Row(lower.diff, dict(lower.ports), pads)


# ----------------------------------------------------------------------
# Links between two rows
# ----------------------------------------------------------------------


def _via2_pad(cell, x, y):
    """via2 and its met2 pad, centred at (x, y)."""
    half = VIA2.size // 2
    shape(cell, "via2", db.Box(x - half, y - half, x + half, y + half))
    shape(cell, "met2", db.Box(x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y))


def _strap(cell, x, ys):
    shape(cell, "met3", db.Box(x - STRAP, min(ys) - STRAP, x + STRAP, max(ys) + STRAP))


def _link_drains(cell, lower, upper, links):
    """Run each linked bus out to its column, and join the two rows there in met3."""
    if not links:
        return
    buses = [row.ports[net].box for row in (lower, upper) for net in links]
    left = min(bus.left for bus in buses)
    right = max(bus.right for bus in buses)
    for net, places in links.items():
        for side, column in places:
            if side == "left":
                x = left - PAD_X - column * LINK_PITCH
            else:
                x = right + PAD_X + column * LINK_PITCH
            ys = []
            for row in (lower, upper):
                bus = row.ports[net].box
                ys.append((bus.bottom + bus.top) // 2)
                if side == "left":
                    shape(cell, "met2", db.Box(x, bus.bottom, bus.left, bus.top))
                else:
                    shape(cell, "met2", db.Box(bus.right, bus.bottom, x, bus.top))
                _via2_pad(cell, x, ys[-1])
            _strap(cell, x, ys)


def _link_source(cell, lower, upper, x):
    """Stack met1 to met3 on each row's source bus at x and join them in met3."""
    half = VIA.size // 2
    ys = []
    for row in (lower, upper):
        bus = row.ports["s"].box
        y = (bus.bottom + bus.top) // 2
        shape(cell, "via", db.Box(x - half, y - half, x + half, y + half))
        _via2_pad(cell, x, y)
        ys.append(y)
    _strap(cell, x, ys)


def _link_gates(cell, lower, upper):
    """Join one gate net's two pads, which stand above each other, in met1."""
    if (lower.left, lower.right) != (upper.left, upper.right):
        raise DeviceError(f"gate pads {lower} and {upper} do not stand on one side of the rows")
    shape(cell, "met1", lower + upper)
