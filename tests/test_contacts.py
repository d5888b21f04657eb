# ----------------------------------------------------------------------
# test_contacts.py   cut arrays, via stacks and minimum-area pads
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db

from redpal import tech, views
from redpal.contacts import CUTS, ContactError, cut_array, grow_to_area, via_stack
from redpal.rules import rule

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


@pytest.fixture
def new_cell():
    """Fresh cells; their layouts stay alive until the test ends."""
    layouts = []

    def make():
        layouts.append(views.new_layout())
        return layouts[-1].create_cell("contacts")
    return make


def boxes(cell, name):
    index = cell.layout().layer(*tech.layer(name))
    return sorted((shape.box for shape in cell.shapes(index).each()),
                  key=lambda box: (box.left, box.bottom))


def merged(cell, name):
    index = cell.layout().layer(*tech.layer(name))
    return db.Region(cell.shapes(index)).merged()


def as_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def encloses(outer, cut, all_round, one_direction):
    """outer holds cut by all_round on every side and one_direction at both
    ends of x or of y."""
    def inside(x, y):
        return (db.Region(cut.enlarged(x, y)) - outer).is_empty()
    return inside(all_round, all_round) and (inside(one_direction, all_round)
                                             or inside(all_round, one_direction))


def test_enclosure_measure_limits():
    cut = db.Box(0, 0, 150, 150)
    assert encloses(db.Region(db.Box(-55, -85, 205, 235)), cut, 55, 85)
    assert encloses(db.Region(db.Box(-85, -55, 235, 205)), cut, 55, 85)
    assert not encloses(db.Region(db.Box(-55, -80, 205, 235)), cut, 55, 85)
    assert not encloses(db.Region(db.Box(-55, -85, 205, 230)), cut, 55, 85)
    assert not encloses(db.Region(db.Box(-50, -85, 205, 235)), cut, 55, 85)
    assert not encloses(db.Region(db.Box(-85, -55, 235, 200)), cut, 55, 85)


# ----------------------------------------------------------------------
# Cut arrays worked by hand
# ----------------------------------------------------------------------

# licon_diff keeps licon.5c (60) along direction and licon.5a (40) across it;
# licon.1 = licon.2 = 170, so a pitch of 340 nm. The spare length is split
# evenly and the lower share snapped down to the 5 nm grid.
HAND = [
    # 290 x 420: x 40..250 holds one cut at 60, y 60..360 one cut at 125
    ("licon_diff", (0, 0, 290, 420), "y", [(60, 125, 230, 295)]),
    # the same box turned: the 60 nm ends are now left and right
    ("licon_diff", (0, 0, 420, 290), "x", [(125, 60, 295, 230)]),
    # 290 x 1000: y 60..940 holds (880 - 170) // 340 + 1 = 3 cuts,
    # 850 nm used, 15 nm spare on each side
    ("licon_diff", (0, 0, 290, 1000), "y",
     [(60, 75, 230, 245), (60, 415, 230, 585), (60, 755, 230, 925)]),
    # 1000 x 290 along y keeps 40 nm at the left and right: x 40..960 holds
    # 3 cuts with 35 nm spare each side
    ("licon_diff", (0, 0, 1000, 290), "y",
     [(75, 60, 245, 230), (415, 60, 585, 230), (755, 60, 925, 230)]),
    # mcon with no li1 enclosure (ct.1 = 170, ct.2 = 190): a 550 nm li1 square
    # holds 2 x 2 cuts at pitch 360 with 10 nm spare on each side
    ("mcon", (0, 0, 550, 550), "y",
     [(10, 10, 180, 180), (10, 370, 180, 540), (370, 10, 540, 180), (370, 370, 540, 540)]),
    # the same array moved away from the origin
    ("mcon", (1000, -2000, 1550, -1450), "y",
     [(1010, -1990, 1180, -1820), (1010, -1630, 1180, -1460),
      (1370, -1990, 1540, -1820), (1370, -1630, 1540, -1460)]),
]


@pytest.mark.parametrize("kind, box, direction, expected", HAND)
def test_cut_array_by_hand(new_cell, kind, box, direction, expected):
    cell = new_cell()
    cuts = cut_array(cell, kind, db.Box(*box), direction=direction)
    assert sorted(as_tuple(cut) for cut in cuts) == expected
    assert [as_tuple(cut) for cut in boxes(cell, CUTS[kind].layer)] == expected


# box and the first size past each limit, in both directions
TOO_SMALL = [
    ("licon_diff", (0, 0, 250, 420), (0, 0, 245, 420), "y"),    # 40 + 170 + 40
    ("licon_diff", (0, 0, 290, 290), (0, 0, 290, 285), "y"),    # 60 + 170 + 60
    ("licon_diff", (0, 0, 290, 290), (0, 0, 285, 290), "x"),
    ("licon_diff", (0, 0, 420, 250), (0, 0, 420, 245), "x"),
    ("licon_tap",  (0, 0, 250, 410), (0, 0, 250, 405), "y"),    # 120 + 170 + 120
    ("licon_poly", (0, 0, 330, 270), (0, 0, 325, 270), "x"),    # 80 + 170 + 80
    ("licon_poly", (0, 0, 330, 270), (0, 0, 330, 265), "x"),    # 50 + 170 + 50
    ("mcon",       (0, 0, 170, 170), (0, 0, 165, 170), "y"),
    ("via",        (0, 0, 320, 260), (0, 0, 320, 255), "x"),    # 55 + 150 + 55
]


@pytest.mark.parametrize("kind, fits, small, direction", TOO_SMALL)
def test_cut_array_limit(new_cell, kind, fits, small, direction):
    cell = new_cell()
    assert len(cut_array(cell, kind, db.Box(*fits), direction=direction)) == 1

    cell = new_cell()
    with pytest.raises(ContactError, match=kind):
        cut_array(cell, kind, db.Box(*small), direction=direction)
    assert boxes(cell, CUTS[kind].layer) == []


ENCLOSED = [(kind, box, direction)
            for kind in sorted(CUTS)
            for box in ((0, 0, 420, 420), (0, 0, 1200, 700), (-135, 45, 2000, 520))
            for direction in ("x", "y")]


@pytest.mark.parametrize("kind, box, direction", ENCLOSED)
def test_cut_array_keeps_enclosure(new_cell, kind, box, direction):
    cut = CUTS[kind]
    outer = db.Box(*box)
    cuts = cut_array(new_cell(), kind, outer, direction=direction)
    end_x = cut.below_end if direction == "x" else cut.below_all
    end_y = cut.below_end if direction == "y" else cut.below_all
    for item in cuts:
        assert item.width() == item.height() == cut.size
        assert outer.contains(item.p1 - db.Vector(end_x, end_y))
        assert outer.contains(item.p2 + db.Vector(end_x, end_y))
        assert item.left % 5 == 0 and item.bottom % 5 == 0
    spacing = db.Region(cuts).space_check(cut.space)
    assert spacing.is_empty()


def test_cut_enclosures_by_value():
    assert (CUTS["licon_diff"].below_all, CUTS["licon_diff"].below_end) == (40, 60)
    assert (CUTS["licon_tap"].below_all, CUTS["licon_tap"].below_end) == (40, 120)
    assert (CUTS["licon_poly"].below_all, CUTS["licon_poly"].below_end) == (50, 80)


# ----------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------

# cut: (layer below, all round, one direction), (layer above, all round, one direction)
STACK_RULES = {
    "mcon": (("li1",  0,                0),
             ("met1", rule("met1.4"),   rule("met1.5"))),
    "via":  (("met1", rule("via.4a"),   rule("via.5a")),
             ("met2", rule("met2.4"),   rule("met2.5"))),
    "via2": (("met2", rule("via2.4"),   rule("via2.4a")),
             ("met3", rule("met3.4"),   rule("met3.4"))),
    "via3": (("met3", rule("via3.4"),   rule("via3.5")),
             ("met4", rule("met4.3"),   rule("met4.3"))),
}

STACK_CUTS = {("li1", "met4"): ("mcon", "via", "via2", "via3"),
              ("met1", "met3"): ("via", "via2")}

MIN_AREA  = {"li1": rule("li.6"), "met1": rule("met1.6"), "met2": rule("met2.6"),
             "met3": rule("met3.6"), "met4": rule("met4.4a")}
MIN_WIDTH = {"li1": rule("li.1"), "met1": rule("met1.1"), "met2": rule("met2.1"),
             "met3": rule("met3.1"), "met4": rule("met4.1")}


def test_stack_rules_by_value():
    assert STACK_RULES["mcon"][1][1:] == (30, 60)
    assert STACK_RULES["via"] == (("met1", 55, 85), ("met2", 55, 85))
    assert STACK_RULES["via2"] == (("met2", 40, 85), ("met3", 65, 65))
    assert STACK_RULES["via3"] == (("met3", 60, 90), ("met4", 65, 65))


@pytest.mark.parametrize("bottom, top", sorted(STACK_CUTS))
@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 2), (3, 1)])
@pytest.mark.parametrize("centre", [(0, 0), (1235, -480)])
def test_via_stack(new_cell, bottom, top, columns, rows, centre):
    cell = new_cell()
    pads = via_stack(cell, centre, bottom, top, columns=columns, rows=rows)
    cut_names = STACK_CUTS[(bottom, top)]

    metals = [STACK_RULES[name][0][0] for name in cut_names] + [STACK_RULES[cut_names[-1]][1][0]]
    assert sorted(pads) == sorted(metals)

    for name in cut_names:
        cuts = boxes(cell, CUTS[name].layer)
        assert len(cuts) == columns * rows
        for side in STACK_RULES[name]:
            metal, all_round, one_direction = side
            pad = merged(cell, metal)
            for item in cuts:
                assert encloses(pad, item, all_round, one_direction), (name, metal, item)

    for metal in metals:
        drawn = boxes(cell, metal)
        assert len(drawn) == 1
        pad = drawn[0]
        assert pad == pads[metal]
        assert pad.width() * pad.height() >= MIN_AREA[metal]
        assert min(pad.width(), pad.height()) >= MIN_WIDTH[metal]
        assert all(value % 5 == 0 for value in as_tuple(pad))


def test_via_stack_met3_pad_by_hand(new_cell):
    # via2 200 nm at the origin with met3.4 65 nm: 330 x 330 = 108900 nm^2,
    # below met3.6 240000, so the pad grows in y to ceil(240000 / 330) = 728,
    # snapped up to 730: y -365..365, area 240900
    cell = new_cell()
    pads = via_stack(cell, (0, 0), "met2", "met3")
    assert as_tuple(pads["met3"]) == (-165, -365, 165, 365)
    # met2 keeps via2.4a 85 nm all round: 370 x 370, above met2.6
    assert as_tuple(pads["met2"]) == (-185, -185, 185, 185)


@pytest.mark.parametrize("bottom, top", [("met1", "met1"), ("li1", "li1"), ("met3", "met1"),
                                         ("nokit_metal", "met2"), ("met1", "met5"),
                                         ("poly", "met1")])
def test_via_stack_refused(new_cell, bottom, top):
    cell = new_cell()
    with pytest.raises(ContactError):
        via_stack(cell, (0, 0), bottom, top)
    layout = cell.layout()
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())


# ----------------------------------------------------------------------
# Minimum area
# ----------------------------------------------------------------------


def test_grow_to_area_by_hand():
    # li1 170 x 170 = 28900 nm^2 against li.6 56100: ceil(56100 / 170) = 330,
    # so 80 nm on each end
    small = db.Box(0, 0, 170, 170)
    assert as_tuple(grow_to_area(small, "li1", "y")) == (0, -80, 170, 250)
    assert as_tuple(grow_to_area(small, "li1", "x")) == (-80, 0, 250, 170)


@pytest.mark.parametrize("metal", sorted(MIN_AREA))
@pytest.mark.parametrize("direction", ["x", "y"])
@pytest.mark.parametrize("size", [(170, 170), (300, 140), (140, 300), (305, 305)])
def test_grow_to_area(metal, direction, size):
    width, height = size
    box = db.Box(0, 0, width, height)
    grown = grow_to_area(box, metal, direction)
    assert grown.width() * grown.height() >= MIN_AREA[metal]
    assert grown.contains(box.p1) and grown.contains(box.p2)
    assert grown.center() == box.center()
    if direction == "y":
        assert (grown.left, grown.right) == (box.left, box.right)
    else:
        assert (grown.bottom, grown.top) == (box.bottom, box.top)
    assert all(value % 5 == 0 for value in as_tuple(grown))


def test_grow_to_area_keeps_a_large_box():
    box = db.Box(0, 0, 500, 500)
    assert grow_to_area(box, "met3", "y") == box
    assert grow_to_area(box, "met3", "x") == box


def test_grow_to_area_just_below_limit():
    # 300 x 795 = 238500 nm^2, 1500 short of met3.6: one grid step at each end
    box = db.Box(0, 0, 300, 795)
    assert box.width() * box.height() < rule("met3.6")
    assert as_tuple(grow_to_area(box, "met3", "y")) == (0, -5, 300, 800)
