# ----------------------------------------------------------------------
# contacts.py   contact and via arrays, via stacks
# ----------------------------------------------------------------------
"""Contact and via arrays, and via stacks between routing layers."""

from dataclasses import dataclass

import klayout.db as db

from redpal import tech
from redpal.rules import rule

# ----------------------------------------------------------------------
# Cut definitions
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Cut:
    layer:          str
    size:           int
    space:          int
    below:          str
    below_all:      int     # enclosure on every side
    below_end:      int     # enclosure at both ends of one direction
    above:          str
    above_all:      int
    above_end:      int


CUTS = {
    "licon_diff": Cut("licon", rule("licon.1"), rule("licon.2"),
                      "diff", rule("licon.5a"), rule("licon.5c"),
                      "li1", 0, rule("li.5")),
    "licon_tap":  Cut("licon", rule("licon.1"), rule("licon.2"),
                      "tap", rule("licon.5a"), rule("licon.7"),
                      "li1", 0, rule("li.5")),
    "licon_poly": Cut("licon", rule("licon.1"), rule("licon.2"),
                      "poly", rule("licon.8"), rule("licon.8a"),
                      "li1", 0, rule("li.5")),
    "mcon":       Cut("mcon", rule("ct.1"), rule("ct.2"),
                      "li1", 0, 0,
                      "met1", rule("met1.4"), rule("met1.5")),
    "via":        Cut("via", rule("via.1a"), rule("via.2"),
                      "met1", rule("via.4a"), rule("via.5a"),
                      "met2", rule("met2.4"), rule("met2.5")),
    "via2":       Cut("via2", rule("via2.1a"), rule("via2.2"),
                      "met2", rule("via2.4"), rule("via2.4a"),
                      "met3", rule("met3.4"), rule("met3.4")),
    "via3":       Cut("via3", rule("via3.1"), rule("via3.2"),
                      "met3", rule("via3.4"), rule("via3.5"),
                      "met4", rule("met4.3"), rule("met4.3")),
}

ROUTING = ("li1", "met1", "met2", "met3", "met4")
STACK_CUT = {("li1", "met1"): "mcon", ("met1", "met2"): "via",
             ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

MIN_AREA = {"li1": rule("li.6"), "met1": rule("met1.6"), "met2": rule("met2.6"),
            "met3": rule("met3.6"), "met4": rule("met4.4a")}
MIN_WIDTH = {"li1": rule("li.1"), "met1": rule("met1.1"), "met2": rule("met2.1"),
             "met3": rule("met3.1"), "met4": rule("met4.1")}

GRID = tech.GRID_NM


class ContactError(ValueError):
    """A contact or via cannot be drawn in the space given."""


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def snap_down(value):
    """Round a coordinate (nm) down to the 5 nm grid."""
    return (value // GRID) * GRID


def snap_up(value):
    """Round a coordinate (nm) up to the 5 nm grid."""
    return -((-value) // GRID) * GRID


def shape(cell, name, box):
    """Insert a box on a named layer ("met1" or a kit "name.purpose") of the cell.

    Returns the box. Raises TechError for a layer the kit lacks.
    """
    layout = cell.layout()
    index = layout.layer(*tech.layer(name))
    cell.shapes(index).insert(box)
    return box


def _count(span, size, space):
    if span < size:
        return 0
    return (span - size) // (size + space) + 1


def _positions(low, high, size, space):
    count = _count(high - low, size, space)
    used = count * size + (count - 1) * space
    start = low + snap_down((high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


# ----------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------


def cut_array(cell, kind, box, direction="y"):
    """Fill the area where box is the lower shape with cuts of one kind.

    cell: the cell to draw in
    kind: a key of CUTS, such as "licon_diff", "mcon" or "via"
    box: the lower shape (nm)
    direction: "x" or "y", along which the lower shape's end enclosure is
        kept; the other direction keeps the all-sides value

    Returns the cut boxes. Raises ContactError when no cut fits.
    """
    cut = CUTS[kind]
    end_x = cut.below_end if direction == "x" else cut.below_all
    end_y = cut.below_end if direction == "y" else cut.below_all
    xs = _positions(box.left + end_x, box.right - end_x, cut.size, cut.space)
    ys = _positions(box.bottom + end_y, box.top - end_y, cut.size, cut.space)
    if not xs or not ys:
        raise ContactError(f"{kind}: no cut fits in {box} with enclosure {end_x} x {end_y} nm")
    cuts = []
    for x in xs:
        for y in ys:
            cuts.append(shape(cell, cut.layer, db.Box(x, y, x + cut.size, y + cut.size)))
    return cuts


def cover(cuts, enclosure_x, enclosure_y):
    """Box around a list of cut boxes with enclosures in x and y (nm)."""
    region = db.Box()
    for box in cuts:
        region += box
    return db.Box(region.left - enclosure_x, region.bottom - enclosure_y,
                  region.right + enclosure_x, region.top + enclosure_y)


def grow_to_area(box, metal, direction="y"):
    """Stretch a box along direction ("x" or "y") until it meets the metal's minimum area.

    metal: "li1" or "met1" to "met4"
    """
    area = MIN_AREA[metal]
    if box.width() * box.height() >= area:
        return box
    if direction == "y":
        need = snap_up(-(-area // box.width()))
        extra = snap_up((need - box.height() + 1) // 2)
        return db.Box(box.left, box.bottom - extra, box.right, box.top + extra)
    need = snap_up(-(-area // box.height()))
    extra = snap_up((need - box.width() + 1) // 2)
    return db.Box(box.left - extra, box.bottom, box.right + extra, box.top)


# ----------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------


def via_stack(cell, centre, bottom, top, columns=1, rows=1):
    """Draw cuts and landing pads from routing layer bottom to top.

    cell: the cell to draw in
    centre: (x, y) of the stack (nm)
    bottom, top: routing layers from "li1" to "met4", bottom the lower
    columns, rows: cuts of each via array

    Every pad is a square (or rectangle for arrays) meeting its layer's
    width, enclosure and area rules. Returns {layer: pad box}. Raises
    ContactError for an unknown layer or a bottom that is not below top.
    """
    if bottom not in ROUTING or top not in ROUTING:
        raise ContactError(f"via stack between unknown layers {bottom} and {top}")
    low, high = ROUTING.index(bottom), ROUTING.index(top)
    if low >= high:
        raise ContactError(f"via stack needs a lower layer below the upper: {bottom} to {top}")
    x, y = centre
    pads = {}
    for index in range(low, high):
        lower, upper = ROUTING[index], ROUTING[index + 1]
        cut = CUTS[STACK_CUT[(lower, upper)]]
        width = columns * cut.size + (columns - 1) * cut.space
        height = rows * cut.size + (rows - 1) * cut.space
        left = snap_down(x - width // 2)
        bottom_edge = snap_down(y - height // 2)
        cuts = []
        for column in range(columns):
            for row in range(rows):
                cx = left + column * (cut.size + cut.space)
                cy = bottom_edge + row * (cut.size + cut.space)
                cuts.append(shape(cell, cut.layer, db.Box(cx, cy, cx + cut.size, cy + cut.size)))
        # The end enclosure is kept on all four sides, so a pad fits any direction
        for metal, enclosure in ((lower, cut.below_end), (upper, cut.above_end)):
            pad = cover(cuts, enclosure, enclosure)
            pad = grow_to_area(pad, metal)
            pads[metal] = pads[metal] + pad if metal in pads else pad
    for metal, pad in pads.items():
        shape(cell, metal, pad)
    return pads
