# ----------------------------------------------------------------------
# mos.py      nfet_01v8 and pfet_01v8 finger rows
# ----------------------------------------------------------------------
"""Rows of MOS fingers on one diffusion, with their own routing."""

from dataclasses import dataclass, field

import klayout.db as db

from redpal import cells
from redpal.contacts import CUTS, cover, cut_array, grow_to_area, shape
from redpal.guard_ring import ring_around
from redpal.rules import rule
from redpal.views import Port

# ----------------------------------------------------------------------
# Device kinds
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Kind:
    model:      str
    implant:    str
    ring:       str     # guard ring kind, see redpal.guard_ring


KINDS = {
    "nfet_01v8": Kind("sky130_fd_pr__nfet_01v8", "nsdm", "p"),
    "pfet_01v8": Kind("sky130_fd_pr__pfet_01v8", "psdm", "n"),
}


class DeviceError(ValueError):
    """A device size or arrangement the kit or the generator refuses."""


def check_size(kind, width, length, fingers):
    """Return the Kind of a device, or refuse it before anything is drawn.

    kind: "nfet_01v8" or "pfet_01v8"
    width: of one finger (nm)
    length: of the gate (nm)
    fingers: count of gate fingers

    Raises DeviceError for an unknown kind, a size that is not an integer,
    below the kit's minimum or off the 5 nm grid, and fewer than 1 finger.
    """
    if kind not in KINDS:
        raise DeviceError(f"unknown device kind '{kind}'; known kinds are {', '.join(KINDS)}")
    for name, value in (("width", width), ("length", length), ("fingers", fingers)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise DeviceError(f"{name} must be an integer (nm for sizes), got {value!r}")

    if width < rule("diff/tap.2"):
        raise DeviceError(f"width {width} nm is below the kit's minimum {rule('diff/tap.2')} nm (diff/tap.2)")
    if length < rule("poly.1a"):
        raise DeviceError(f"length {length} nm is below the kit's minimum {rule('poly.1a')} nm (poly.1a)")
    for name, value in (("width", width), ("length", length)):
        if value % 5:
            raise DeviceError(f"{name} {value} nm is off the 5 nm grid")

    if fingers < 1:
        raise DeviceError(f"fingers must be at least 1, got {fingers}")
    return KINDS[kind]


# ----------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------

REGION          = 290   # source or drain width between gates
ENDCAP          = rule("poly.8")
BAR_GAP         = 340   # diffusion to gate bar; clears endcaps by poly.2
BAR_HEIGHT      = 270   # licon.1 with licon.8 above and below
STRIP           = 260   # met1 strip, wide enough for via.4a
EXIT            = 300   # exit pad centre beyond the row end
PAD             = 300   # met1 exit pad side
DUMMY_REACH     = 200   # dummy bar beyond the outer dummy gate
BUS_FIRST       = 200   # first met2 bus above the diffusion
BUS_HEIGHT      = 260
BUS_PITCH       = 400
DOWN_BUS        = (-460, -200)
NPC             = rule("npc.enclosure")

UP, DOWN = "up", "down"


@dataclass
class Row:
    diff:           db.Box
    ports:          dict
    dummy_pads:     list = field(default_factory=list)     # (li box, side)


def _gate_contact(cell, centre_x, bar):
    """Poly contact, npc, li1 pad, mcon and met1 pad at one end of a bar."""
    cut = CUTS["licon_poly"]
    middle_y = (bar.bottom + bar.top) // 2
    licon = db.Box(centre_x - cut.size // 2, middle_y - cut.size // 2,
                   centre_x + cut.size // 2, middle_y + cut.size // 2)
    shape(cell, "licon", licon)
    shape(cell, "npc", licon.enlarged(NPC, NPC))
    li = grow_to_area(cover([licon], 0, rule("li.5")), "li1")
    li = li.enlarged(0, 5)
    shape(cell, "li1", li)
    mcon = cut_array(cell, "mcon", db.Box(licon.left, licon.bottom, licon.right, licon.top))
    pad = db.Box(centre_x - PAD // 2, middle_y - PAD // 2, centre_x + PAD // 2, middle_y + PAD // 2)
    pad = cover(mcon, rule("met1.5"), rule("met1.5")) + pad
    shape(cell, "met1", pad)
    return li, pad


def draw_row(cell, kind, width, length, gates, regions, gate_sides, up_nets, down_net,
             dummy_sides=None, bus_pitch=BUS_PITCH):
    """Draw one row of fingers into cell, origin at the diffusion's lower left.

    kind: "nfet_01v8" or "pfet_01v8"
    width: of each finger (nm)
    length: of each gate (nm)
    gates: the gate net of each finger, None for a dummy finger
    regions: the net of each source or drain region, one more than gates
    gate_sides: each gate net to "up" or "down", one net per side
    up_nets: nets whose regions run to a met2 bus above the row, lowest first
    down_net: the net whose regions run to a met1 bus below the row
    dummy_sides: "left" and "right" to the side where that end's dummy
        gates are contacted (default "down")
    bus_pitch: of the met2 buses above the row (nm), at least the default

    The up gate bar leaves on the left and the down gate bar on the right,
    each ending in a met1 pad. Returns a Row whose ports are the buses and
    gate pads, named by net, and whose dummy_pads are li1 boxes for the
    caller to tie.

    Raises DeviceError for a bad size, a region count that does not match
    the gates, a dummy finger inside the row, a gate net without a side or
    two nets on one side, a dummy end contacted on its gate bar's side, a
    region net that is neither the down net nor an up net, and a bus pitch
    below the default or off the grid.
    """
    device = check_size(kind, width, length, 1)
    if len(regions) != len(gates) + 1:
        raise DeviceError(f"{len(gates)} gates need {len(gates) + 1} source or drain regions, got {len(regions)}")
    nets = [net for net in gates if net is not None]
    if not nets:
        raise DeviceError("a row needs at least one gate that is not a dummy")
    first = gates.index(nets[0])
    last = len(gates) - 1 - gates[::-1].index(nets[-1])
    if any(net is None for net in gates[first:last + 1]):
        raise DeviceError("dummy fingers may stand only at the ends of a row")
    sides = {net: gate_sides.get(net) for net in set(nets)}
    if any(side not in (UP, DOWN) for side in sides.values()):
        raise DeviceError(f"every gate net needs a side 'up' or 'down': {sides}")
    for side in (UP, DOWN):
        if sum(1 for value in sides.values() if value == side) > 1:
            raise DeviceError(f"only one gate net may leave {side}: {sides}")

    dummy_sides = dict(dummy_sides or {})
    for end_name in ("left", "right"):
        dummy_sides.setdefault(end_name, DOWN)
        if dummy_sides[end_name] not in (UP, DOWN):
            raise DeviceError(f"dummy side for the {end_name} end must be 'up' or 'down'")
    if first > 0 and UP in sides.values() and dummy_sides["left"] == UP:
        raise DeviceError("left dummies cannot be contacted up: the up gate bar leaves on the left")
    if last < len(gates) - 1 and DOWN in sides.values() and dummy_sides["right"] == DOWN:
        raise DeviceError("right dummies cannot be contacted down: the down gate bar leaves on the right")

    if (isinstance(bus_pitch, bool) or not isinstance(bus_pitch, int) or bus_pitch < BUS_PITCH
            or bus_pitch % 5):
        raise DeviceError(f"bus pitch must be at least {BUS_PITCH} nm on the 5 nm grid, got {bus_pitch!r}")

    known = set(up_nets) | {down_net}
    for net in regions:
        if net not in known:
            raise DeviceError(f"region net '{net}' is neither the down net nor an up net")

    # row outline
    pitch = length + REGION
    end = len(regions) * REGION + len(gates) * length
    row = Row(diff=db.Box(0, 0, end, width), ports={})

    # diffusion and implant
    shape(cell, "diff", row.diff)
    enclosure = rule("nsd.5a") if device.implant == "nsdm" else rule("psd.5a")
    shape(cell, device.implant, row.diff.enlarged(enclosure, enclosure))

    # source and drain regions
    strips = {}
    for index, net in enumerate(regions):
        left = index * pitch
        cuts = cut_array(cell, "licon_diff", db.Box(left, 0, left + REGION, width), direction="y")
        li = grow_to_area(cover(cuts, 0, rule("li.5")), "li1").enlarged(0, 5)
        shape(cell, "li1", li)
        mcons = cut_array(cell, "mcon", li, direction="y")
        centre = left + REGION // 2
        span = cover(mcons, 0, rule("met1.5"))
        strips.setdefault(net, []).append((centre, span.bottom, span.top))

    # up buses on met2, down bus on met1
    bus_y = {}
    for level, net in enumerate(up_nets):
        bottom = width + BUS_FIRST + level * bus_pitch
        bus_y[net] = (bottom, bottom + BUS_HEIGHT)
    # Up buses all span the same strips, so matched drains carry equal met2
    up_span = [centre for net in up_nets for centre, _, _ in strips.get(net, [])]
    via = CUTS["via"]
    for net, items in strips.items():
        for centre, low, high in items:
            if net == down_net:
                low = DOWN_BUS[0]
            else:
                bottom, top = bus_y[net]
                middle = (bottom + top) // 2
                cut = db.Box(centre - via.size // 2, middle - via.size // 2,
                             centre + via.size // 2, middle + via.size // 2)
                shape(cell, "via", cut)
                high = cut.top + via.below_end
            shape(cell, "met1", db.Box(centre - STRIP // 2, low, centre + STRIP // 2, high))
        xs = [centre for centre, _, _ in items]
        if net != down_net:
            xs = up_span
        if net == down_net:
            bus = db.Box(min(xs) - STRIP // 2, DOWN_BUS[0], max(xs) + STRIP // 2, DOWN_BUS[1])
            shape(cell, "met1", bus)
            row.ports[net] = Port(net, "met1", bus)
        else:
            bottom, top = bus_y[net]
            reach = STRIP // 2 + via.above_end - (STRIP - via.size) // 2
            bus = db.Box(min(xs) - reach, bottom, max(xs) + reach, top)
            shape(cell, "met2", bus)
            row.ports[net] = Port(net, "met2", bus)

    # gates and bars
    up_bar = db.Box(0, width + BAR_GAP, 0, width + BAR_GAP + BAR_HEIGHT)
    down_bar = db.Box(0, -BAR_GAP - BAR_HEIGHT, 0, -BAR_GAP)
    for index, net in enumerate(gates):
        left = index * pitch + REGION
        if net is None:
            end_name = "left" if index < first else "right"
            side = dummy_sides[end_name]
        else:
            side = sides[net]
        if side == UP:
            shape(cell, "poly", db.Box(left, -ENDCAP, left + length, up_bar.top))
        else:
            shape(cell, "poly", db.Box(left, down_bar.bottom, left + length, width + ENDCAP))

    # Both bars span all working gates, so matched gate nets carry equal poly
    gate_low = first * pitch + REGION
    gate_high = last * pitch + REGION + length
    reach = CUTS["licon_poly"].size // 2 + rule("licon.8a")
    for net, side in sides.items():
        if side == UP:
            centre = -EXIT
            bar = db.Box(centre - reach, up_bar.bottom, gate_high, up_bar.top)
        else:
            centre = end + EXIT
            bar = db.Box(gate_low, down_bar.bottom, centre + reach, down_bar.top)
        shape(cell, "poly", bar)
        _, pad = _gate_contact(cell, centre, bar)
        row.ports[net] = Port(net, "met1", pad)

    # dummy bars, contacted in li1 for the caller to tie
    for end_name, indices in (("left", range(0, first)), ("right", range(last + 1, len(gates)))):
        indices = list(indices)
        if not indices:
            continue
        side = dummy_sides[end_name]
        low = indices[0] * pitch + REGION
        high = indices[-1] * pitch + REGION + length
        if end_name == "left":
            low -= DUMMY_REACH
        else:
            high += DUMMY_REACH
        levels = up_bar if side == UP else down_bar
        bar = db.Box(low, levels.bottom, high, levels.top)
        shape(cell, "poly", bar)
        cuts = cut_array(cell, "licon_poly", bar, direction="x")
        shape(cell, "npc", cover(cuts, NPC, NPC))
        li = grow_to_area(cover(cuts, rule("li.5"), 0), "li1").enlarged(0, 5)
        shape(cell, "li1", li)
        row.dummy_pads.append((li, side))
    return row


# ----------------------------------------------------------------------
# Single devices in their own ring
# ----------------------------------------------------------------------


def mos(layout, kind, width, length, fingers=1, dummies=0):
    """One device of any legal size with optional dummy fingers, in its ring.

    layout: the klayout.db.Layout to draw into
    kind: "nfet_01v8" or "pfet_01v8"
    width: of one finger (nm)
    length: of the gate (nm)
    fingers: count of working gate fingers
    dummies: dummy fingers at each end, gates tied to the body

    Ports: d (met2 bus), g (met1 pad), s (met1 bus) and b (met1 ring bar).
    Each dummy shares its neighbouring region's net, so it is shorted. The
    same parameters drawn twice in one layout give the same cell.

    Raises DeviceError for a bad kind, size, finger or dummy count, and
    CellError when the layout holds a cell of the same name that redpal did
    not draw in it. Nothing is drawn when it raises.
    """
    device = check_size(kind, width, length, fingers)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise DeviceError(f"dummies must be a whole number of fingers per end, got {dummies!r}")
    name = f"{kind}_w{width}_l{length}_f{fingers}_d{dummies}"
    found = cells.cached(layout, name)
    if found is not None:
        return found

    core = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    regions = [core[0]] * dummies + core + [core[-1]] * dummies
    gates = [None] * dummies + ["g"] * fingers + [None] * dummies

    def draw(cell):
        row = draw_row(cell, kind, width, length, gates, regions, {"g": UP}, ["d"], "s",
                       {"left": DOWN, "right": DOWN})
        ports = dict(row.ports)
        ports["b"] = ring_around(cell, device.ring, row.dummy_pads)
        return ports, None

    return cells.create(layout, name, draw)


def nfet_01v8(layout, width, length, fingers=1, dummies=0):
    """An nfet_01v8 in its p+ tap ring.

    layout: the klayout.db.Layout to draw into
    width: of one finger (nm), at least 420
    length: of the gate (nm), at least 150
    fingers: count of working gate fingers
    dummies: dummy fingers at each end, gates tied to the body

    Ports: d, g, s and b, as mos() gives them. Returns (cell, ports).

    Raises DeviceError for a bad size or count and CellError for a taken
    cell name, as mos() does.
    """
    return mos(layout, "nfet_01v8", width, length, fingers, dummies)


def pfet_01v8(layout, width, length, fingers=1, dummies=0):
    """A pfet_01v8 in its n+ tap ring and n-well.

    layout: the klayout.db.Layout to draw into
    width: of one finger (nm), at least 420
    length: of the gate (nm), at least 150
    fingers: count of working gate fingers
    dummies: dummy fingers at each end, gates tied to the body

    Ports: d, g, s and b, as mos() gives them. Returns (cell, ports).

    Raises DeviceError for a bad size or count and CellError for a taken
    cell name, as mos() does.
    """
    return mos(layout, "pfet_01v8", width, length, fingers, dummies)
