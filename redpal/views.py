# ----------------------------------------------------------------------
# views.py    ports, top cells, pins, labels and GDS output
# ----------------------------------------------------------------------
"""Ports, top cells with block rings, pin shapes with labels, GDS output."""

import os
from dataclasses import dataclass

import klayout.db as db

from redpal import tech
from redpal.guard_ring import RingError, around, draw_ring
from redpal.rules import rule

# Clear of a primitive's own ring implant by more than the implant bridge
BLOCK_CLEARANCE = rule("implant.bridge") + rule("psd.5a") + 95

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Port:
    """A named box on a routing metal where a net is reached."""

    net:    str
    metal:  str
    box:    db.Box

    def moved(self, dx, dy):
        """The same port shifted by dx and dy (nm)."""
        return Port(self.net, self.metal, self.box.moved(dx, dy))


def add_pins(cell, ports):
    """Draw a pin box and a text label of its net for every port, in cell.

    cell: the top cell that carries the pins
    ports: name to Port, each on li1 or met1 to met4

    Raises ValueError, before anything is drawn, for an entry that is not
    a Port and for a port on a layer with no pin purpose.
    """
    for name, port in ports.items():
        if not isinstance(port, Port):
            raise ValueError(f"port '{name}' is {port!r}, not a Port")
        if port.metal not in tech.PIN:
            raise ValueError(f"port '{name}' is on {port.metal}, which has no pin layer")

    layout = cell.layout()
    for port in ports.values():
        pin = layout.layer(*tech.pin_layer(port.metal))
        label = layout.layer(*tech.label_layer(port.metal))
        cell.shapes(pin).insert(port.box)
        centre = port.box.center()
        cell.shapes(label).insert(db.Text(port.net, db.Trans(centre.x, centre.y)))


# ----------------------------------------------------------------------
# Top cells
# ----------------------------------------------------------------------


def insert(top, cell, ports, origin=(0, 0), prefix="", nets=None):
    """Place cell in top at origin and return its ports as seen from top.

    top: the cell that receives the instance
    cell: a drawn primitive, in the same layout as top
    ports: the primitive's ports, name to Port
    origin: (x, y) of the primitive's own origin in top (nm, 5 nm grid)
    prefix: put before every port name and net, so that two devices in one
        top cell get distinct labels
    nets: port names to whole net names that replace the prefixed ones,
        such as {"b": "vss"}

    Raises ValueError, before anything is drawn, for an origin that is not
    two integers on the grid and for a renamed port the primitive lacks.
    """
    if (not isinstance(origin, (list, tuple)) or len(origin) != 2
            or any(isinstance(value, bool) or not isinstance(value, int) for value in origin)):
        raise ValueError(f"origin must be two integers in nm, got {origin!r}")
    if any(value % tech.GRID_NM for value in origin):
        raise ValueError(f"origin {tuple(origin)} nm is off the {tech.GRID_NM} nm grid")
    nets = dict(nets or {})
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise ValueError(f"nets renames {unknown}, which are not ports of {cell.name}: {sorted(ports)}")

    x, y = origin
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    placed = {}
    for name, port in ports.items():
        net = nets.get(name, prefix + port.net)
        moved = port.moved(x, y)
        placed[nets.get(name, prefix + name)] = Port(net, moved.metal, moved.box)
    return placed


def block_ring(top, kind, net="b", clearance=BLOCK_CLEARANCE):
    """Close an outer tap ring around all that top holds, as a block draws it.

    top: the cell to ring
    kind: "p" for a p+ ring in the substrate, "n" for an n+ ring in n-well
    net: the net name of the returned port
    clearance: from everything in top to the ring's inside edge (nm); the
        default clears a primitive's own ring implant by the implant bridge

    Returns the ring's bottom met1 bar as a Port. Raises RingError for an
    unknown kind or an empty cell.
    """
    if top.bbox().empty():
        raise RingError(f"cell {top.name} is empty, so there is nothing to ring")
    _, bars = draw_ring(top, around(top.bbox(), clearance), kind)
    return Port(net, "met1", bars[0])


def top_cell(layout, name, primitive, ports, ring=None, prefix=""):
    """A new top cell holding one primitive, with an optional block ring and pins.

    layout: the layout that holds the primitive
    name: of the new top cell
    primitive, ports: as a generator returns them
    ring: None, or "p" or "n" for an outer ring drawn as a block would
    prefix: put before every pin's net name

    Returns the top cell. Raises RingError for a bad ring kind, with nothing
    drawn in the new cell.
    """
    if ring is not None and ring not in ("p", "n"):
        raise RingError(f"ring kind '{ring}' is neither 'p' nor 'n'")
    top = layout.create_cell(name)
    placed = insert(top, primitive, ports, prefix=prefix)
    if ring:
        block_ring(top, ring)
    add_pins(top, placed)
    return top


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------


def new_layout():
    """An empty klayout.db.Layout in the kit's database unit of 1 nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU_NM / 1000.0
    return layout


def write_gds(cell, path):
    """Write the cell and its hierarchy alone to a GDS file, making its folder.

    Returns the path.
    """
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    cell.layout().write(path, options)
    return path
