# ----------------------------------------------------------------------
# common.py   gallery top cells and GDS output
# ----------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from redpal import views  # noqa: E402
from redpal.guard_ring import around, draw_ring  # noqa: E402
from redpal.rules import rule  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "gds")

# Clear of the primitive's ring implant by more than the implant bridge
BLOCK_CLEARANCE = rule("implant.bridge") + rule("psd.5a") + 95


def top_cell(layout, name, primitive, ports, block_ring=None):
    """Place one primitive in a top cell named for the gallery, pins on top.

    block_ring "p" or "n" adds an outer ring as a block would draw it.
    """
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(primitive.cell_index(), db.Trans()))
    if block_ring:
        draw_ring(top, around(primitive.bbox(), BLOCK_CLEARANCE), block_ring)
    views.add_pins(top, ports)
    return top


def write(top):
    path = os.path.join(OUTPUT, f"{top.name}.gds")
    views.write_gds(top, path)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return path
