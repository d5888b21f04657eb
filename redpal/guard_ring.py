# ----------------------------------------------------------------------
# guard_ring.py   closed tap rings strapped in li1 and met1
# ----------------------------------------------------------------------
"""Closed p+ tap rings in the substrate and n+ tap rings in n-well."""

import klayout.db as db

from redpal import tech
from redpal.contacts import cut_array, shape, snap_up
from redpal.rules import rule

# ----------------------------------------------------------------------
# Ring sizes
# ----------------------------------------------------------------------

WIDTH       = 290     # tap, li1 and met1 bar width
CORNER_GAP  = 200     # keeps side cuts clear of the corner cuts
KINDS       = {"p": ("psdm", False), "n": ("nsdm", True)}


class RingError(ValueError):
    """A ring cannot be drawn as asked."""


def side_boxes(outer, width):
    """The four bars of a closed ring of the given width (nm) whose outer edge is outer.

    Bars come in the order bottom, top, left, right.
    """
    return [
        db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.Box(outer.left, outer.top - width, outer.right, outer.top),
        db.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        db.Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]


def ring_region(outer, width):
    """A closed ring of the given width (nm) inside outer, as one region."""
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------


def draw_ring(cell, inner, kind):
    """Draw a closed tap ring whose inside edge is the box inner (nm).

    cell: the cell to draw in
    inner: the ring's inside edge
    kind: "p" for a p+ tap ring in the substrate, "n" for an n+ tap ring
        with an n-well that covers the ring and all it encloses

    Returns the outer box of the tap and the met1 bars. Raises RingError,
    before anything is drawn, for an unknown kind or an empty inside.
    """
    if kind not in KINDS:
        raise RingError(f"ring kind '{kind}' is neither 'p' nor 'n'")
    if inner.width() <= 0 or inner.height() <= 0:
        raise RingError(f"ring inside {inner} is empty")
    implant, in_well = KINDS[kind]
    outer = inner.enlarged(WIDTH, WIDTH)
    bars = side_boxes(outer, WIDTH)

    for bar in bars:
        for layer in ("tap", "li1", "met1"):
            shape(cell, layer, bar)

    enclosure = rule("psd.5a") if kind == "p" else rule("nsd.5a")
    implant_ring = ring_region(outer.enlarged(enclosure, enclosure), WIDTH + 2 * enclosure)
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.layer(implant))).insert(implant_ring)

    if in_well:
        well = outer.enlarged(rule("diff/tap.10"), rule("diff/tap.10"))
        shape(cell, "nwell", well)

    _contacts(cell, bars)
    return outer, bars


def _contacts(cell, bars):
    # mcon sits on li1 with no enclosure, so met1.5 is kept at the bar ends here
    end = rule("met1.5")
    bottom, top, left, right = bars
    for bar in (bottom, top):
        cut_array(cell, "licon_tap", bar, direction="x")
        cut_array(cell, "mcon", bar.enlarged(-end, 0), direction="x")
    for bar in (left, right):
        inside = db.Box(bar.left, bar.bottom + CORNER_GAP, bar.right, bar.top - CORNER_GAP)
        if inside.height() > 0:
            cut_array(cell, "licon_tap", inside, direction="y")
            cut_array(cell, "mcon", inside, direction="y")


def around(box, clearance):
    """Inside edge of a ring that keeps clearance (nm) from everything in box, on the grid."""
    grown = box.enlarged(clearance, clearance)
    return db.Box(grown.left - grown.left % 5, grown.bottom - grown.bottom % 5,
                  snap_up(grown.right), snap_up(grown.top))


# ----------------------------------------------------------------------
# Rings around drawn primitives
# ----------------------------------------------------------------------

CLEARANCE   = 400     # drawn shapes to the ring's inside edge
STRAP_SIDES = ("up", "down", "left", "right")


def ring_around(cell, kind, dummy_pads=(), body="b"):
    """Close a ring around all that the cell holds and tie dummy pads to it.

    cell: the primitive's cell
    kind: "p" or "n", as for draw_ring
    dummy_pads: li1 boxes with the side ("up", "down", "left" or "right")
        where an li1 strap runs straight to the ring
    body: the net name of the returned port

    Returns the body Port on the ring's bottom met1 bar. Raises RingError,
    before anything is drawn, for an unknown kind or strap side.
    """
    # Imported here, since redpal.views draws block rings with this module
    from redpal.views import Port

    dummy_pads = list(dummy_pads)
    for _, side in dummy_pads:
        if side not in STRAP_SIDES:
            raise RingError(f"strap side '{side}' is none of {', '.join(STRAP_SIDES)}")

    inner = around(cell.bbox(), CLEARANCE)
    outer, bars = draw_ring(cell, inner, kind)
    for pad, side in dummy_pads:
        if side == "up":
            strap = db.Box(pad.left, pad.bottom, pad.right, inner.top + WIDTH // 2)
        elif side == "down":
            strap = db.Box(pad.left, inner.bottom - WIDTH // 2, pad.right, pad.top)
        elif side == "left":
            strap = db.Box(inner.left - WIDTH // 2, pad.bottom, pad.right, pad.top)
        else:
            strap = db.Box(pad.left, pad.bottom, inner.right + WIDTH // 2, pad.top)
        shape(cell, "li1", strap)
    return Port(body, "met1", bars[0])
