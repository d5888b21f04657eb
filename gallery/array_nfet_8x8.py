# ----------------------------------------------------------------------
# array_nfet_8x8.py   8 x 8 nfet unit array in its dummy ring
# ----------------------------------------------------------------------
import os

import klayout.db as db
from common import ROOT, write

from redpal import place, views
from redpal.contacts import CUTS, shape
from redpal.devices import nfet_01v8
from redpal.primitives import array_placement, unit_array, write_placement

COUNTS          = {"A": 32, "B": 16, "C": 8, "E": 8}
LETTERS         = sorted(COUNTS)
ROWS            = 8

# Ringed units abut with their tap bars 250 nm apart, under diff/tap.3,
# so the pitch leaves the psdm spacing of 380 nm between units.
PITCH_X         = 3350
PITCH_Y         = 3550

# Wiring in a unit's own coordinates (nm)
TRACK_FIRST     = 200           # centre of the first met3 drain track
TRACK_PITCH     = 630
TRACK_WIDTH     = 330
GATE_LINE       = (1040, 1320)  # met2 gate line of a row
SOURCE_LINE     = (-440, -160)  # met2 source line of a row
GATE_TRUNK      = 800           # met3, over the right dummy column
SOURCE_TRUNK    = 165           # met3, over the left dummy column
BUS_FIRST       = -800          # first met4 drain bus, over the top dummy row

VIA, VIA2, VIA3 = CUTS["via"], CUTS["via2"], CUTS["via3"]


def square(cut, x, y):
    half = cut.size // 2
    return db.Box(x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------
# Dummy unit, every terminal on the body
# ----------------------------------------------------------------------


def tied_dummy(layout, unit, ports):
    cell = layout.create_cell(f"{unit.name}_tied")
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    gate, drain, source, ring = (ports[name].box for name in ("g", "d", "s", "b"))

    # gate pad to the left ring bar
    shape(cell, "met1", db.Box(ring.left + 275, gate.bottom + 75, gate.left + 10, gate.top - 75))

    # drain strip to source strip, source strip to the bottom ring bar
    shape(cell, "met1", db.Box(source.left, 100, drain.right - 30, 330))
    shape(cell, "met1", db.Box(source.left, ring.top - 10, source.right, source.bottom + 10))
    return cell, dict(ports)


# ----------------------------------------------------------------------
# Array and wiring
# ----------------------------------------------------------------------


def draw():
    """Return the layout, the top cell and the array's placement record."""
    layout = views.new_layout()
    unit, unit_ports = nfet_01v8(layout, width=420, length=150, fingers=1)
    pattern = place.common_centroid_grid(COUNTS, ROWS, dummies=0)
    array, ports = unit_array(layout, (unit, unit_ports), PITCH_X, PITCH_Y, pattern=pattern,
                              dummy=tied_dummy(layout, unit, unit_ports), label="d")
    record = array_placement(layout, array)

    top = layout.create_cell("array_nfet_8x8")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))

    # each unit's own origin in the top cell
    box = unit.bbox()
    shifts = {(column, row): db.Trans(x - box.left, y - box.bottom)
              for _, column, row, x, y in record.units()}
    working = [(letter, column, row) for letter, column, row, _, _ in record.units()
               if letter != place.DUMMY]

    pins = {}
    pins.update(_drains(top, unit_ports["d"].box, shifts, working))
    pins.update(_gates_and_sources(top, unit_ports["g"].box, unit_ports["s"].box, shifts, working))
    pins["b"] = views.Port("b", "met1", ports["b_0_0"].box)
    views.add_pins(top, pins)
    return layout, top, record


def _drains(top, drain, shifts, working):
    """One met3 track per letter and column, up to one met4 bus per letter."""
    tracks = {}
    for letter, column, row in working:
        shift = shifts[(column, row)]
        x = TRACK_FIRST + LETTERS.index(letter) * TRACK_PITCH
        cut = shape(top, "via2", shift * square(VIA2, x, drain.center().y))
        reach = VIA2.size // 2 + VIA2.below_end
        shape(top, "met2", shift * db.Box(min(drain.left, x - reach), drain.bottom - 15,
                                          max(drain.right, x + reach), drain.top + 15))
        low = tracks.get((letter, column), (0, cut.bottom))[1]
        tracks[(letter, column)] = (cut.center().x, min(low, cut.bottom))

    last_row = max(row for _, _, row in working)
    first_column = min(column for _, column, _ in working)
    bus_y = shifts[(first_column, last_row + 1)].disp.y + BUS_FIRST
    pins = {}
    for index, letter in enumerate(LETTERS):
        y = bus_y + index * TRACK_PITCH
        xs = []
        for (name, _), (x, low) in sorted(tracks.items()):
            if name != letter:
                continue
            xs.append(x)
            cut = shape(top, "via3", square(VIA3, x, y))
            shape(top, "met3", db.Box(x - TRACK_WIDTH // 2, low - VIA2.above_end,
                                      x + TRACK_WIDTH // 2, cut.top + VIA3.below_end))
        bus = shape(top, "met4", db.Box(min(xs) - TRACK_WIDTH // 2, y - TRACK_WIDTH // 2,
                                        max(xs) + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2))
        net = "d" + letter.lower()
        pins[net] = views.Port(net, "met4", bus)
    return pins


def _gates_and_sources(top, gate, source, shifts, working):
    """One met2 gate line and one source line per row, each to a met3 trunk."""
    for _, column, row in working:
        shift = shifts[(column, row)]

        # gate pad up to the gate line
        cut = square(VIA, gate.center().x, gate.center().y)
        shape(top, "via", shift * cut)
        shape(top, "met1", shift * cut.enlarged(VIA.below_end, VIA.below_all))
        shape(top, "met2", shift * db.Box(cut.left - VIA.above_end, cut.bottom - VIA.above_all,
                                          cut.right + VIA.above_end, GATE_LINE[1]))

        # source strip down to the source line
        shape(top, "via", shift * square(VIA, source.center().x,
                                         source.bottom + VIA.below_end + VIA.size // 2))

    first_column = min(column for _, column, _ in working)
    last_column = max(column for _, column, _ in working)
    reach = VIA2.size // 2 + VIA2.below_end
    cuts = {"g": [], "s": []}
    for row in sorted({row for _, _, row in working}):
        y = shifts[(first_column, row)].disp.y
        left = shifts[(first_column, row)].disp.x
        right = shifts[(last_column, row)].disp.x
        gate_x = shifts[(last_column + 1, row)].disp.x + GATE_TRUNK
        source_x = shifts[(first_column - 1, row)].disp.x + SOURCE_TRUNK

        shape(top, "met2", db.Box(left + gate.left, y + GATE_LINE[0], gate_x + reach, y + GATE_LINE[1]))
        shape(top, "met2", db.Box(source_x - reach, y + SOURCE_LINE[0],
                                  right + source.center().x + VIA.size // 2 + VIA.above_end,
                                  y + SOURCE_LINE[1]))
        cuts["g"].append(shape(top, "via2", square(VIA2, gate_x, y + sum(GATE_LINE) // 2)))
        cuts["s"].append(shape(top, "via2", square(VIA2, source_x, y + sum(SOURCE_LINE) // 2)))

    pins = {}
    for net, column in cuts.items():
        x = column[0].center().x
        trunk = shape(top, "met3", db.Box(x - TRACK_WIDTH // 2, column[0].bottom - VIA2.above_end,
                                          x + TRACK_WIDTH // 2, column[-1].top + VIA2.above_end))
        pins[net] = views.Port(net, "met3", trunk)
    return pins


if __name__ == "__main__":
    layout, top, record = draw()
    path = write(top)
    print(f"wrote {os.path.relpath(write_placement(record, path), ROOT)}")
