# ----------------------------------------------------------------------
# guard_ring_cases.py   GDS cases for the guard-ring check
# ----------------------------------------------------------------------
"""Each case function draws one GDS file into a folder and returns its path.

Run as a script to draw every case: guard_ring_cases.py FOLDER
"""

import os
import random
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db

from redpal import tech

# ----------------------------------------------------------------------
# Sizes, nm
# ----------------------------------------------------------------------

DIFF_LENGTH   = 1000
DIFF_WIDTH    = 420
POLY_WIDTH    = 150
POLY_OVERHANG = 130
IMPLANT       = 125     # implant enclosure of diff and tap
WELL          = 180     # n-well enclosure of p-diff and n-tap
RING_SPACE    = 500     # device edge to the ring's inner edge
TAP_WIDTH     = 290
LI_WIDTH      = 170
CONTACT       = 170
CONTACT_PITCH = 510
NEST_SPACE    = 500     # inner ring to outer ring

# device extent from its centre: diff ends in x, poly ends in y
DEVICE_X = DIFF_LENGTH // 2
DEVICE_Y = DIFF_WIDTH // 2 + POLY_OVERHANG
RING_X   = DEVICE_X + RING_SPACE
RING_Y   = DEVICE_Y + RING_SPACE


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def rect(layout, cell, name, left, bottom, right, top):
    index = layout.layer(*tech.layer(name))
    cell.shapes(index).insert(db.Box(left, bottom, right, top))


def device(layout, cell, kind, x=0, y=0, poly=True, diff=True, well=True):
    """One MOS finger: a diff bar with a poly gate across it."""
    half_w = DIFF_WIDTH // 2
    if diff:
        rect(layout, cell, "diff", x - DEVICE_X, y - half_w, x + DEVICE_X, y + half_w)
        implant = "nsdm" if kind == "nfet" else "psdm"
        rect(layout, cell, implant, x - DEVICE_X - IMPLANT, y - half_w - IMPLANT,
             x + DEVICE_X + IMPLANT, y + half_w + IMPLANT)
    if poly:
        rect(layout, cell, "poly", x - POLY_WIDTH // 2, y - DEVICE_Y,
             x + POLY_WIDTH // 2, y + DEVICE_Y)
    if kind == "pfet" and well:
        rect(layout, cell, "nwell", x - RING_X + WELL, y - RING_Y + WELL,
             x + RING_X - WELL, y + RING_Y - WELL)


def bars(half_x, half_y, width, gap=0):
    """Four rectangles of a ring around the centre; gap opens the top bar at x = 0."""
    outer_x = half_x + width
    outer_y = half_y + width
    if gap:
        top = [(-outer_x, half_y, 0, outer_y),
               (gap, half_y, outer_x, outer_y)]
    else:
        top = [(-outer_x, half_y, outer_x, outer_y)]
    return [(-outer_x, -outer_y, outer_x, -half_y),
            *top,
            (-outer_x, -half_y, -half_x, half_y),
            (half_x, -half_y, outer_x, half_y)]


def ring(layout, cell, kind, half_x=RING_X, half_y=RING_Y, x=0, y=0,
         tap_gap=0, li1=True, li1_gap=0, licon=True, well="ring"):
    """A tap ring of the given kind: "p" (p+ tap) or "n" (n+ tap in n-well).

    well="ring" draws the n-well over the ring only, well="none" leaves
    it out; the device's own n-well covers the inside of a pfet's ring.
    """
    def shifted(box, grow=0):
        left, bottom, right, top = box
        return (x + left - grow, y + bottom - grow, x + right + grow, y + top + grow)

    implant = "psdm" if kind == "p" else "nsdm"
    for box in bars(half_x, half_y, TAP_WIDTH, tap_gap):
        rect(layout, cell, "tap", *shifted(box))
        rect(layout, cell, implant, *shifted(box, IMPLANT))
        if kind == "n" and well == "ring":
            rect(layout, cell, "nwell", *shifted(box, WELL))

    inset = (TAP_WIDTH - LI_WIDTH) // 2
    if li1:
        for box in bars(half_x + inset, half_y + inset, LI_WIDTH, li1_gap):
            rect(layout, cell, "li1", *shifted(box))

    if licon:
        half = CONTACT // 2
        middle = TAP_WIDTH // 2
        for step in range(-(half_x // CONTACT_PITCH), half_x // CONTACT_PITCH + 1):
            cx = step * CONTACT_PITCH
            cy = -half_y - middle
            rect(layout, cell, "licon", *shifted((cx - half, cy - half, cx + half, cy + half)))
        for cx in (-half_x - middle, half_x + middle):
            for step in range(-(half_y // CONTACT_PITCH), half_y // CONTACT_PITCH + 1):
                cy = step * CONTACT_PITCH
                rect(layout, cell, "licon", *shifted((cx - half, cy - half, cx + half, cy + half)))


def save(layout, folder, name):
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


# ----------------------------------------------------------------------
# Passing cases
# ----------------------------------------------------------------------


def nfet_in_p_ring(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_ringed")
    device(layout, cell, "nfet")
    ring(layout, cell, "p")
    return save(layout, folder, "nfet_in_p_ring")


def pfet_in_n_ring(folder):
    layout = new_layout()
    cell = layout.create_cell("pfet_ringed")
    device(layout, cell, "pfet")
    ring(layout, cell, "n")
    return save(layout, folder, "pfet_in_n_ring")


def shared_bar(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_pair_shared_bar")
    pitch = 2 * RING_X + TAP_WIDTH
    for x in (0, pitch):
        device(layout, cell, "nfet", x=x)
        ring(layout, cell, "p", x=x)
    return save(layout, folder, "shared_bar")


def array_of_ringed_primitives(folder):
    layout = new_layout()
    primitive = layout.create_cell("nfet_ringed")
    device(layout, primitive, "nfet")
    ring(layout, primitive, "p")
    block = layout.create_cell("block")
    pitch = 2 * (RING_X + TAP_WIDTH) + NEST_SPACE
    block.insert(db.CellInstArray(primitive.cell_index(), db.Trans(), db.Vector(pitch, 0),
                                  db.Vector(0, pitch), 3, 2))
    return save(layout, folder, "array_of_ringed_primitives")


def nested_inner_right(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_nested_inner_right")
    device(layout, cell, "nfet")
    ring(layout, cell, "p")
    offset = TAP_WIDTH + NEST_SPACE
    ring(layout, cell, "n", RING_X + offset, RING_Y + offset)
    return save(layout, folder, "nested_inner_right")


def block_ring_around_ringed_primitive(folder):
    layout = new_layout()
    primitive = layout.create_cell("nfet_ringed")
    device(layout, primitive, "nfet")
    ring(layout, primitive, "p")
    block = layout.create_cell("block")
    block.insert(db.CellInstArray(primitive.cell_index(), db.Trans(db.Vector(0, 0))))
    offset = TAP_WIDTH + NEST_SPACE
    ring(layout, block, "p", RING_X + offset, RING_Y + offset)
    return save(layout, folder, "block_ring_around_ringed_primitive")


# ----------------------------------------------------------------------
# Failing cases
# ----------------------------------------------------------------------


def no_ring(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_bare")
    device(layout, cell, "nfet")
    return save(layout, folder, "no_ring")


def block_ring_only(folder):
    """DR-10: the primitive's own ring is missing inside the block's ring."""
    layout = new_layout()
    primitive = layout.create_cell("nfet_bare")
    device(layout, primitive, "nfet")
    block = layout.create_cell("block")
    block.insert(db.CellInstArray(primitive.cell_index(), db.Trans(db.Vector(0, 0))))
    ring(layout, block, "p")
    return save(layout, folder, "block_ring_only")


def ring_gap(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_open_ring")
    device(layout, cell, "nfet")
    ring(layout, cell, "p", tap_gap=200)
    return save(layout, folder, "ring_gap")


def ring_gap_one_grid(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_open_ring")
    device(layout, cell, "nfet")
    ring(layout, cell, "p", tap_gap=tech.GRID_NM)
    return save(layout, folder, "ring_gap_one_grid")


def shared_bar_unstrapped(folder, side):
    """Two rings sharing a bar, one of them left without its li1 loop."""
    layout = new_layout()
    cell = layout.create_cell("nfet_pair_shared_bar")
    pitch = 2 * RING_X + TAP_WIDTH
    for x, name in ((0, "left"), (pitch, "right")):
        device(layout, cell, "nfet", x=x)
        ring(layout, cell, "p", x=x, li1=name != side)
    return save(layout, folder, f"shared_bar_{side}_unstrapped")


def shared_bar_left_unstrapped(folder):
    return shared_bar_unstrapped(folder, "left")


def shared_bar_right_unstrapped(folder):
    return shared_bar_unstrapped(folder, "right")


def nfet_in_n_ring(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_n_ring")
    device(layout, cell, "nfet")
    ring(layout, cell, "n")
    return save(layout, folder, "nfet_in_n_ring")


def pfet_in_p_ring(folder):
    layout = new_layout()
    cell = layout.create_cell("pfet_p_ring")
    device(layout, cell, "pfet")
    ring(layout, cell, "p")
    return save(layout, folder, "pfet_in_p_ring")


def pfet_in_n_ring_without_well(folder):
    layout = new_layout()
    cell = layout.create_cell("pfet_n_ring_no_well")
    device(layout, cell, "pfet")
    ring(layout, cell, "n", well="none")
    return save(layout, folder, "pfet_in_n_ring_without_well")


def nested_inner_wrong(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_nested_inner_wrong")
    device(layout, cell, "nfet")
    ring(layout, cell, "n")
    offset = TAP_WIDTH + NEST_SPACE
    ring(layout, cell, "p", RING_X + offset, RING_Y + offset)
    return save(layout, folder, "nested_inner_wrong")


def no_strap(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_unstrapped")
    device(layout, cell, "nfet")
    ring(layout, cell, "p", li1=False)
    return save(layout, folder, "no_strap")


def strap_broken(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_strap_broken")
    device(layout, cell, "nfet")
    ring(layout, cell, "p", li1_gap=200)
    return save(layout, folder, "strap_broken")


def strap_broken_one_grid(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_strap_broken")
    device(layout, cell, "nfet")
    ring(layout, cell, "p", li1_gap=tech.GRID_NM)
    return save(layout, folder, "strap_broken_one_grid")


def no_contacts(folder):
    layout = new_layout()
    cell = layout.create_cell("nfet_no_licon")
    device(layout, cell, "nfet")
    ring(layout, cell, "p", licon=False)
    return save(layout, folder, "no_contacts")


def gate_across_cells(folder):
    """The child draws the diff, the parent draws the poly and the ring."""
    layout = new_layout()
    child = layout.create_cell("diff_only")
    device(layout, child, "nfet", poly=False)
    parent = layout.create_cell("poly_and_ring")
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(0, 0))))
    device(layout, parent, "nfet", diff=False)
    ring(layout, parent, "p")
    return save(layout, folder, "gate_across_cells")


def ring_without_gate(folder):
    layout = new_layout()
    cell = layout.create_cell("empty_ring")
    ring(layout, cell, "p")
    return save(layout, folder, "ring_without_gate")


def garbled(folder):
    path = os.path.join(folder, "garbled.gds")
    noise = random.Random(130).randbytes(4096)
    with open(path, "wb") as stream:
        stream.write(noise)
    return path


def truncated(folder):
    """A good file cut off part way through its cell."""
    whole = nfet_in_p_ring(folder)
    data = open(whole, "rb").read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 3])
    return path


# ----------------------------------------------------------------------
# Registry
# ----------------------------------------------------------------------

CASES = {case.__name__: case for case in (
    nfet_in_p_ring,
    pfet_in_n_ring,
    shared_bar,
    nested_inner_right,
    array_of_ringed_primitives,
    block_ring_around_ringed_primitive,
    no_ring,
    block_ring_only,
    ring_gap,
    ring_gap_one_grid,
    shared_bar_left_unstrapped,
    shared_bar_right_unstrapped,
    nfet_in_n_ring,
    pfet_in_p_ring,
    pfet_in_n_ring_without_well,
    nested_inner_wrong,
    no_strap,
    strap_broken,
    strap_broken_one_grid,
    no_contacts,
    gate_across_cells,
    ring_without_gate,
    garbled,
    truncated,
)}


def draw_all(folder):
    os.makedirs(folder, exist_ok=True)
    return [case(folder) for case in CASES.values()]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: guard_ring_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    for path in draw_all(sys.argv[1]):
        print(path)
