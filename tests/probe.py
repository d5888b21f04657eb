# ----------------------------------------------------------------------
# probe.py      nets, gates and symmetry of drawn primitives
# ----------------------------------------------------------------------
"""What a drawn primitive holds, read from its shapes alone.

For nets, the primitive is placed in a top cell with a label on every
port, and KLayout's connectivity extraction joins diffusion, poly, tap
and the routing layers through their contacts and vias. A unit's nets
are thus found from the drawing and never from the generator's record.
"""

import klayout.db as db

from redpal import tech, views
from redpal.devices.mos import REGION

DRAWN  = ["diff", "poly", "tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
LABELS = ["met1", "met2"]
JOINS  = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li1"),
          ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
          ("met2", "via2"), ("via2", "met3")]

# ----------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------


class Nets:
    """Connectivity of one primitive, with its ports as net names."""

    def __init__(self, layout, cell, ports):
        top = views.top_cell(layout, f"{cell.name}$probe", cell, ports)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*tech.layer(name)), name)
                       for name in DRAWN}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")

        for name in self.layers:
            self.l2n.connect(self.layers[name])
        for first, second in JOINS:
            self.l2n.connect(self.layers[first], self.layers[second])
        for metal in LABELS:
            text = self.l2n.make_text_layer(layout.layer(*tech.label_layer(metal)), f"{metal}_label")
            self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()

    def at(self, layer, x, y):
        """The name of the net on layer at (x, y) in nm, or None where there is none."""
        net = self.l2n.probe_net(self.layers[layer], db.Point(x, y))
        return None if net is None else net.expanded_name()


def unit_nets(nets, placement, length, width):
    """Return [(letter, drain net, first gate net, second gate net)] for every unit.

    Each unit of the record is probed in the drawing at its own place: its
    drain region, which is the middle one, and its two gates.
    """
    found = []
    for letter, _, _, x, y in placement.units():
        middle = y + width // 2
        drain = nets.at("sd", x + length + REGION + REGION // 2, middle)
        first = nets.at("poly", x + REGION + length // 2, middle)
        second = nets.at("poly", x + 2 * REGION + length + length // 2, middle)
        found.append((letter, drain, first, second))
    return found


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------


def finger_widths(cell):
    """Heights of every gate, poly over diffusion, in nm."""
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("poly"))))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
    return sorted({polygon.bbox().height() for polygon in (poly & diff).merged().each()})


def half_turn_differences(cell):
    """Layers on which the cell differs from itself turned about its centre."""
    layout = cell.layout()
    box = cell.bbox()
    turn = db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))
    differ = []
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not (region ^ region.transformed(turn)).is_empty():
            differ.append(layout.get_info(index).to_s())
    return differ
