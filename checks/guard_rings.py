# ----------------------------------------------------------------------
# guard_rings.py   every MOS gate inside its own cell's tap ring
# ----------------------------------------------------------------------
"""Guard-ring check, run cell by cell against each cell's own shapes.

A gate is poly AND diff of one cell. It must sit inside the innermost
closed tap ring of that same cell, of the right kind and strapped in li1.
A ring drawn by a parent cell never stands in for it (DR-10).
"""

import os
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db

# ----------------------------------------------------------------------
# Reasons
# ----------------------------------------------------------------------

NO_RING      = "no guard ring"
WRONG_KIND   = "wrong ring kind"
NOT_STRAPPED = "ring not strapped in li1"
ACROSS_CELLS = "gate drawn across cells"
NO_GATE      = "no MOS gate found"

LAYER_NAMES = ("diff", "tap", "poly", "nwell", "psdm", "nsdm", "licon", "li1")


class CheckError(RuntimeError):
    """The check cannot run: no input, an unreadable GDS or no layer map."""


@dataclass(frozen=True)
class Finding:
    path:   str
    cell:   str
    box:    object      # db.DBox in um, None for a file-wide finding
    reason: str

    def __str__(self):
        if self.box is None:
            return f"{self.path}: {self.reason}"
        box = self.box
        where = f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
        return f"{self.path}: cell {self.cell}: gate {where}: {self.reason}"


@dataclass
class Survey:
    findings: list
    gates:    int
    cells:    int


# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------


def kit_layers():
    """Return {short name: (layer, datatype)} from the kit's layer map."""
    try:
        from redpal import tech
        return {name: tech.layer(name) for name in LAYER_NAMES}
    except Exception as error:
        raise CheckError(f"no layer map: {error}") from error


def ring_depth_nm():
    """Depth of tap taken as one ring, measured out from its hole.

    One minimum tap width plus one tap spacing, less a grid step: deep
    enough to hold a contact row, too shallow to reach a second ring.
    """
    from redpal import rules, tech
    return rules.rule("diff/tap.1") + rules.rule("diff/tap.3") - tech.GRID_NM


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: unreadable GDS: {error}") from error
    return layout


def layer_indices(layout, layers):
    indices = {}
    for name, (number, datatype) in layers.items():
        indices[name] = layout.find_layer(db.LayerInfo(number, datatype))
    return indices


def own(cell, index):
    """Merged region of a cell's own shapes on one layer, children excluded."""
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def flat(cell, index):
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------


@dataclass
class Ring:
    hole:  db.Region    # area enclosed by the ring
    tap:   db.Region    # merged tap polygon that holds the hole
    band:  db.Region    # tap next to the hole, the ring itself
    area:  int


def find_rings(tap, depth):
    """Every hole of the merged tap is one ring, shared bars included."""
    rings = []
    for polygon in tap.each():
        body = db.Region(polygon)
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            band = (hole.sized(depth) - hole) & body
            rings.append(Ring(hole, body, band, hole.area()))
    return rings


def innermost(rings, gate):
    around = [ring for ring in rings if (gate - ring.hole).is_empty()]
    return min(around, key=lambda ring: ring.area) if around else None


def loop_around(region, gate):
    """True when some hole of a merged region holds the whole gate."""
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (gate - hole).is_empty():
                return True
    return False


# ----------------------------------------------------------------------
# Per-cell check
# ----------------------------------------------------------------------


def ring_faults(gate, shapes, rings):
    ring = innermost(rings, gate)
    if ring is None:
        return [NO_RING]

    faults = []
    pfet = (gate - shapes["nwell"]).is_empty()
    if pfet:
        uncovered = ring.band - (shapes["nsdm"] & shapes["nwell"])
        if not uncovered.is_empty():
            faults.append(f"{WRONG_KIND} (pfet needs an n+ tap ring in n-well)")
    else:
        uncovered = (ring.band - shapes["psdm"]) + (ring.band & shapes["nwell"])
        if not uncovered.is_empty():
            faults.append(f"{WRONG_KIND} (nfet needs a p+ tap ring outside n-well)")

    strap = (shapes["li1"] & ring.tap).merged()
    if not loop_around(strap, gate):
        faults.append(f"{NOT_STRAPPED} (li1 over the ring is not a closed loop)")
    elif (shapes["licon"] & ring.band & strap).is_empty():
        faults.append(f"{NOT_STRAPPED} (no licon on the ring)")
    return faults


def survey(path, layers=None, depth_nm=None):
    """Check one GDS file; return its findings and what was counted."""
    layers = kit_layers() if layers is None else layers
    depth_nm = ring_depth_nm() if depth_nm is None else depth_nm
    layout = read_layout(path)
    index = layer_indices(layout, layers)
    depth = int(round(depth_nm * 0.001 / layout.dbu))
    dbu = layout.dbu

    findings = []
    gates = 0
    cells = 0
    flat_gates = {}

    def report(cell, region, reason):
        for polygon in region.each():
            box = polygon.bbox().to_dtype(dbu)
            findings.append(Finding(path, cell.name, box, reason))

    # children before parents
    for cell_index in layout.each_cell_bottom_up():
        cell = layout.cell(cell_index)
        shapes = {name: own(cell, index[name]) for name in LAYER_NAMES}
        drawn = (shapes["poly"] & shapes["diff"]).merged()

        formed = (flat(cell, index["poly"]) & flat(cell, index["diff"])).merged()
        flat_gates[cell_index] = formed
        known = drawn.dup()
        for instance in cell.each_inst():
            child = flat_gates[instance.cell_index]
            for trans in instance.cell_inst.each_cplx_trans():
                known += child.transformed(trans)
        across = formed - known

        count = drawn.count() + across.count()
        if count == 0:
            continue
        gates += count
        cells += 1

        report(cell, across, ACROSS_CELLS)
        rings = find_rings(shapes["tap"], depth)
        for polygon in drawn.each():
            gate = db.Region(polygon)
            faults = ring_faults(gate, shapes, rings)
            if faults:
                report(cell, gate, "; ".join(faults))

    if gates == 0:
        findings.append(Finding(path, "", None, NO_GATE))
    return Survey(findings, gates, cells)


def check(path):
    """Return the findings of one GDS file; raise CheckError if it can't run."""
    return survey(path).findings


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: guard_rings.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    try:
        layers = kit_layers()
        depth_nm = ring_depth_nm()
    except CheckError as error:
        print(f"guard rings: {error}", file=sys.stderr)
        return 2

    gates = 0
    cells = 0
    failures = 0
    unread = 0
    for path in paths:
        try:
            result = survey(path, layers, depth_nm)
        except CheckError as error:
            print(f"guard rings: {error}", file=sys.stderr)
            unread += 1
            continue
        for finding in result.findings:
            print(finding)
        gates += result.gates
        cells += result.cells
        failures += len(result.findings)

    if unread:
        print(f"guard rings: {unread} of {len(paths)} files could not be checked")
        return 2
    print(f"guard rings: {gates} gates in {cells} cells, {failures} failures")
    return 0 if failures == 0 and gates > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
