# ----------------------------------------------------------------------
# test_devices.py   MOS rows, single devices and the diff pair
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from fractions import Fraction

import pytest

from scripts import PYTHON, ROOT, load

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db

from redpal import place, tech, views
from redpal.cells import CellError
from redpal.contacts import ContactError, shape
from redpal.devices import DeviceError, nfet_01v8, pfet_01v8
from redpal.devices.mos import BUS_PITCH, DOWN, UP, draw_row, mos
from redpal.guard_ring import RingError, ring_around
from redpal.place import PatternError
from redpal.primitives import diff_pair
from redpal.primitives import placement
from redpal.primitives.pair import pair_pattern
from redpal.primitives.rows import row_pitch, unit_pitch
from probe import Nets, finger_widths, half_turn_differences, unit_nets

GRID   = tech.GRID_NM

guard_rings = load("guard_rings", os.path.join(ROOT, "checks", "guard_rings.py"))

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def layout_with_one_device():
    """A layout that already holds a cell, so a leaked cell changes the count."""
    layout = views.new_layout()
    nfet_01v8(layout, 420, 150)
    return layout


def refuses(error, call):
    """Run call on a fresh layout; it must raise error and leave the cells as they were."""
    layout = layout_with_one_device()
    before = layout.cells()
    with pytest.raises(error) as raised:
        call(layout)
    assert layout.cells() == before
    return str(raised.value)


def gate_count(cell):
    layout = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("poly"))))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("diff"))))
    return (poly & diff).merged().count()


def off_grid(cell):
    """Every point of every shape, texts included, that is off the 5 nm grid."""
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
                polygon = shape.polygon
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            found += [(layout.get_info(index).to_s(), point.x, point.y)
                      for point in points if point.x % GRID or point.y % GRID]
    return found


def checked(cell, ports, folder):
    """Pins on the cell, GDS written, guard-ring findings returned."""
    views.add_pins(cell, ports)
    path = views.write_gds(cell, os.path.join(str(folder), f"{cell.name}.gds"))
    return guard_rings.check(path)


# ----------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------

# Sizes are tried one grid step past each limit
REFUSED = [
    ("width below minimum",   dict(width=415)),
    ("length below minimum",  dict(length=145)),
    ("width float",           dict(width=420.0)),
    ("width string",          dict(width="420")),
    ("length float",          dict(length=150.0)),
    ("length string",         dict(length="150")),
    ("width off grid",        dict(width=422)),
    ("length off grid",       dict(length=152)),
    ("no fingers",            dict(fingers=0)),
    ("fingers float",         dict(fingers=2.0)),
    ("fingers string",        dict(fingers="2")),
    ("fingers bool",          dict(fingers=True)),
    ("negative dummies",      dict(dummies=-1)),
    ("dummies float",         dict(dummies=1.0)),
]


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("label, change", REFUSED, ids=[label for label, _ in REFUSED])
def test_bad_size_is_refused(kind, label, change):
    size = dict(width=420, length=150, fingers=1, dummies=0)
    size.update(change)
    message = refuses(DeviceError, lambda layout: mos(layout, kind, **size))
    assert message


def test_minimum_width_message_names_rule():
    message = refuses(DeviceError, lambda layout: nfet_01v8(layout, 415, 150))
    assert "415" in message and "420" in message and "diff/tap.2" in message


def test_minimum_length_message_names_rule():
    message = refuses(DeviceError, lambda layout: pfet_01v8(layout, 420, 145))
    assert "145" in message and "150" in message and "poly.1a" in message


def test_unknown_kind_is_refused():
    message = refuses(DeviceError, lambda layout: mos(layout, "nokit_nfet", 420, 150))
    assert "nokit_nfet" in message


def test_errors_are_value_errors():
    assert issubclass(DeviceError, ValueError)
    assert issubclass(PatternError, ValueError)
    assert issubclass(ContactError, ValueError)


# ----------------------------------------------------------------------
# Legal sizes
# ----------------------------------------------------------------------

# width, length, fingers, dummies
SIZES = [(420, 150, 1, 0), (1000, 500, 4, 1), (5000, 150, 3, 2), (650, 1000, 2, 0)]
DRAW  = {"nfet_01v8": nfet_01v8, "pfet_01v8": pfet_01v8}


@pytest.mark.parametrize("kind", sorted(DRAW))
@pytest.mark.parametrize("width, length, fingers, dummies", SIZES)
def test_legal_size_draws(tmp_path, kind, width, length, fingers, dummies):
    layout = views.new_layout()
    cell, ports = DRAW[kind](layout, width, length, fingers, dummies)

    assert sorted(ports) == ["b", "d", "g", "s"]
    assert gate_count(cell) == fingers + 2 * dummies
    assert checked(cell, ports, tmp_path) == []
    assert off_grid(cell) == []


def test_same_device_twice_is_one_cell():
    layout = views.new_layout()
    first, first_ports = nfet_01v8(layout, 1000, 500, 4, 1)
    count = layout.cells()
    second, second_ports = nfet_01v8(layout, 1000, 500, 4, 1)
    assert second.cell_index() == first.cell_index()
    assert second_ports == first_ports
    assert layout.cells() == count


def test_other_size_is_another_cell():
    layout = views.new_layout()
    first, _ = nfet_01v8(layout, 1000, 500, 4, 1)
    second, _ = nfet_01v8(layout, 1000, 500, 4, 0)
    third, _ = pfet_01v8(layout, 1000, 500, 4, 1)
    assert len({first.cell_index(), second.cell_index(), third.cell_index()}) == 3


# ----------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------

PAIR_PORTS = ["b", "da", "db", "ga", "gb", "s"]


def test_default_pattern_two_units():
    assert str(place.common_centroid_row({"A": 2, "B": 2}, dummies=1)) == "DABBAD"


@pytest.mark.parametrize("units", [1, 3])
def test_odd_units_have_no_one_row_placement(units):
    # A and B odd in a row of 2 * units: each centroid needs a half-unit sum
    with pytest.raises(PatternError, match="odd counts"):
        place.common_centroid_row({"A": units, "B": units}, dummies=1)


@pytest.mark.parametrize("units", [2, 4])
def test_pair_draws(tmp_path, units):
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "nfet_01v8", width=1000, length=150, units=units, dummies=1)
    record = placement(layout, cell)

    assert sorted(ports) == PAIR_PORTS
    assert record.centre("A") == record.centre("B")
    assert all(value.denominator == 1 for value in record.centre("A"))
    assert gate_count(cell) == 2 * (2 * units) + 2 * 2
    assert checked(cell, ports, tmp_path) == []
    assert off_grid(cell) == []


def test_pair_centre_by_hand():
    # DABBAD at unit pitch 2 * (150 + 290) = 880 nm: A at units 1 and 4,
    # centres 1.5 and 4.5 pitches, mean 3 pitches = 2640 nm; B at 2 and 3 likewise
    layout = views.new_layout()
    cell, _ = diff_pair(layout, "nfet_01v8", width=1000, length=150, units=2, dummies=1)
    record = placement(layout, cell)
    assert str(record.pattern) == "DABBAD"
    assert record.pitch_x == 880
    assert record.centre("A") == (Fraction(2640), Fraction(440))
    assert record.centre("B") == (Fraction(2640), Fraction(440))


def test_pair_pfet_draws(tmp_path):
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "pfet_01v8", width=2000, length=500, units=2, dummies=1)
    assert sorted(ports) == PAIR_PORTS
    assert checked(cell, ports, tmp_path) == []


def test_pair_given_pattern_draws():
    layout = views.new_layout()
    cell, ports = diff_pair(layout, pattern="DABBAABBAD")
    record = placement(layout, cell)
    assert record.centre("A") == record.centre("B")
    assert sorted(ports) == PAIR_PORTS


def test_pair_twice_is_one_cell():
    layout = views.new_layout()
    first, _ = diff_pair(layout, units=2)
    count = layout.cells()
    second, _ = diff_pair(layout, units=2)
    assert second.cell_index() == first.cell_index()
    assert layout.cells() == count


BAD_PATTERNS = [
    ("one B short",       "DAABD"),
    ("B missing",         "DAAD"),
    ("off centre",        "DAABBD"),
    ("off centre mirror", "DBBAAD"),
    ("three rows",        "DABBAD/DBAABD/DABBAD"),
    ("dummy row",         "DDDDDD/DABBAD"),
    ("rows off centre",   "DAABBD/DAABBD"),
    ("rows unequal",      "DABAD/DBABD"),
    ("dummy inside row",  "DABBAD/BADDAB"),
    ("dummy inside",      "ADBBDA"),
    ("third device",      "DABCCBAD"),
    ("empty",             ""),
    ("empty row",         "DABBAD/"),
    ("lower case",        "dabbad"),
    ("stray character",   "DAB-BAD"),
    ("dummies only",      "DDDD"),
]


@pytest.mark.parametrize("label, text", BAD_PATTERNS, ids=[label for label, _ in BAD_PATTERNS])
def test_bad_pattern_is_refused(label, text):
    refuses(PatternError, lambda layout: diff_pair(layout, pattern=text))


@pytest.mark.parametrize("pattern", [["DABBAD"], 5])
def test_pattern_of_wrong_type_is_refused(pattern):
    refuses(PatternError, lambda layout: diff_pair(layout, pattern=pattern))


@pytest.mark.parametrize("change", [dict(width=415), dict(length=145), dict(width=422),
                                    dict(kind="nokit_nfet"), dict(width="1000")])
def test_pair_bad_size_is_refused(change):
    size = dict(kind="nfet_01v8", width=1000, length=150, units=2)
    size.update(change)
    refuses(DeviceError, lambda layout: diff_pair(layout, **size))


@pytest.mark.parametrize("units", [0, -1, 2.0])
def test_pair_bad_units_are_refused(units):
    refuses(PatternError, lambda layout: diff_pair(layout, units=units))


def test_pair_negative_dummies_are_refused():
    refuses(PatternError, lambda layout: diff_pair(layout, units=2, dummies=-1))


def test_placement_of_foreign_cell_is_refused():
    layout = views.new_layout()
    cell, _ = nfet_01v8(layout, 420, 150)
    with pytest.raises(CellError, match=cell.name):
        placement(layout, cell)


# ----------------------------------------------------------------------
# Pairs in two rows and odd unit counts
# ----------------------------------------------------------------------

PAIR_NETS = {"A": ("da", "ga"), "B": ("db", "gb"), "D": ("s", "b")}


def drawn_units_agree(layout, cell, ports, length, width, expected):
    """Each unit of the record, probed in the drawing, has its letter's drain and gate."""
    record = placement(layout, cell)
    found = unit_nets(Nets(layout, cell, ports), record, length, width)
    wrong = []
    for letter, drain, first, second in found:
        want_drain, want_gate = expected[letter]
        if (drain, first, second) != (want_drain, want_gate, want_gate):
            wrong.append((letter, drain, first, second))
    return len(found), wrong


@pytest.mark.parametrize("pattern", ["DABBAD/DBAABD", "AB/BA", "ABBA/BAAB", "DDABDD/DDBADD",
                                     "DABABD/DBABAD"])
def test_two_row_pair_draws(tmp_path, pattern):
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "nfet_01v8", width=1000, length=150, pattern=pattern)
    record = placement(layout, cell)

    assert str(record.pattern) == pattern
    assert (record.pitch_x, record.pitch_y) == (unit_pitch(150), row_pitch(1000, 2))
    centre = place.check_common_centroid(record.pattern, record.pitch_x, record.pitch_y)
    assert record.centre("A") == record.centre("B") == centre
    assert sorted(ports) == PAIR_PORTS
    assert gate_count(cell) == 2 * len(pattern.replace("/", ""))
    assert checked(cell, ports, tmp_path) == []
    assert off_grid(cell) == []


def test_two_row_pair_centre_by_hand():
    # Row pitch 1000 + 2 * (330 + 420) + 460 = 2960 nm. DABBAD/DBAABD at
    # unit pitch 880 nm has its centre at 3 unit pitches and 1 row pitch
    layout = views.new_layout()
    cell, _ = diff_pair(layout, "nfet_01v8", width=1000, length=150, pattern="DABBAD/DBAABD")
    record = placement(layout, cell)
    assert record.pitch_y == 2960
    assert record.centre("A") == record.centre("B") == (Fraction(2640), Fraction(2960))


@pytest.mark.parametrize("pattern", ["DABBAD/DBAABD", "AB/BA", "DABBAD", "DABABABBABABAD"])
def test_pair_units_agree_with_record(pattern):
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "nfet_01v8", width=1000, length=150, pattern=pattern)
    count, wrong = drawn_units_agree(layout, cell, ports, 150, 1000, PAIR_NETS)
    assert count == len(pattern.replace("/", ""))
    assert wrong == []


def test_probe_sees_a_record_that_disagrees():
    # The probe reads the drawing: a record of DBAABD over a drawn DABBAD must show
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "nfet_01v8", width=1000, length=150, pattern="DABBAD")
    record = place.Placement(place.Pattern.parse("DBAABD"), unit_pitch(150), unit_pitch(150))
    found = unit_nets(Nets(layout, cell, ports), record, 150, 1000)
    wrong = [unit for unit in found if unit[1] != PAIR_NETS[unit[0]][0]]
    assert len(wrong) == 4


@pytest.mark.parametrize("pattern", ["DABBAD/DBAABD", "ABBA/BAAB", "DBAABD/DABBAD"])
def test_turned_pair_is_its_own_half_turn(pattern):
    # A and B exchange nets but not shapes, so the drawing turns onto itself
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "nfet_01v8", width=1000, length=150, pattern=pattern)
    assert half_turn_differences(cell) == []
    assert ports["da"].box.bottom < ports["db"].box.bottom
    assert ports["ga"].box.top > 1000 > ports["gb"].box.top


def test_pair_in_one_row_is_not_its_own_half_turn():
    layout = views.new_layout()
    cell, _ = diff_pair(layout, "nfet_01v8", width=1000, length=150, pattern="DABBAD")
    assert half_turn_differences(cell) != []


@pytest.mark.parametrize("units", [1, 3, 5])
@pytest.mark.parametrize("rows", [1, 2])
def test_odd_units_draw_half_width_units(tmp_path, units, rows):
    layout = views.new_layout()
    cell, ports = diff_pair(layout, "nfet_01v8", width=2000, length=150, units=units, rows=rows)
    record = placement(layout, cell)

    assert record.pattern.counts() == {"A": 2 * units, "B": 2 * units}
    assert record.pattern.row_count == rows
    assert finger_widths(cell) == [1000]
    centre = place.check_common_centroid(record.pattern, record.pitch_x, record.pitch_y)
    assert record.centre("A") == record.centre("B") == centre
    assert drawn_units_agree(layout, cell, ports, 150, 1000, PAIR_NETS)[1] == []
    assert checked(cell, ports, tmp_path) == []


@pytest.mark.parametrize("units", [2, 4])
def test_even_units_keep_their_width(units):
    layout = views.new_layout()
    cell, _ = diff_pair(layout, "nfet_01v8", width=2000, length=150, units=units, rows=2)
    assert placement(layout, cell).pattern.counts() == {"A": units, "B": units}
    assert finger_widths(cell) == [2000]


def test_two_rows_of_four_units_turn_abba():
    assert str(pair_pattern(4, rows=2)) == "DBAABD/DABBAD"
    assert str(pair_pattern(2, rows=2)) == "DABD/DBAD"


@pytest.mark.parametrize("width, drawn", [(840, 420), (850, 425)])
def test_odd_units_at_least_halvable_width(width, drawn):
    layout = views.new_layout()
    cell, _ = diff_pair(layout, "nfet_01v8", width=width, length=150, units=1)
    assert finger_widths(cell) == [drawn]


@pytest.mark.parametrize("width", [830, 845, 1005])
def test_odd_units_at_width_that_does_not_halve_are_refused(width):
    message = refuses(PatternError, lambda layout: diff_pair(layout, width=width, units=3))
    assert "3:3" in message and str(width) in message


@pytest.mark.parametrize("change", [dict(rows=0), dict(rows=3), dict(rows=1.0), dict(rows=True),
                                    dict(rows="2"), dict(units=True)])
def test_pair_bad_rows_are_refused(change):
    arguments = dict(units=2)
    arguments.update(change)
    refuses(PatternError, lambda layout: diff_pair(layout, **arguments))


@pytest.mark.parametrize("pattern, rows", [("DABBAD/DBAABD", 1), ("DABBAD", 2)])
def test_pattern_disagreeing_with_rows_is_refused(pattern, rows):
    message = refuses(PatternError, lambda layout: diff_pair(layout, pattern=pattern, rows=rows))
    assert pattern in message


def test_pattern_agreeing_with_rows_draws():
    layout = views.new_layout()
    cell, _ = diff_pair(layout, pattern="DABBAD/DBAABD", rows=2, units=4, dummies=1)
    assert str(placement(layout, cell).pattern) == "DABBAD/DBAABD"


def test_two_row_pair_twice_is_one_cell():
    layout = views.new_layout()
    first, _ = diff_pair(layout, units=4, rows=2)
    count = layout.cells()
    second, _ = diff_pair(layout, units=4, rows=2)
    assert second.cell_index() == first.cell_index()
    assert layout.cells() == count


def test_odd_units_and_their_halves_are_one_cell():
    # Three units of 2 um and six of 1 um are the same drawing
    layout = views.new_layout()
    first, _ = diff_pair(layout, width=2000, units=3)
    second, _ = diff_pair(layout, width=1000, units=6)
    assert second.cell_index() == first.cell_index()


# ----------------------------------------------------------------------
# Row bus pitch
# ----------------------------------------------------------------------


def draw_bus_row(layout, bus_pitch):
    cell = layout.create_cell("row")
    return draw_row(cell, "nfet_01v8", 1000, 150, ["g", "g"], ["s", "d", "s"], {"g": UP},
                    ["d"], "s", {"left": DOWN, "right": DOWN}, bus_pitch=bus_pitch)


@pytest.mark.parametrize("bus_pitch", [BUS_PITCH, BUS_PITCH + 5, 420])
def test_bus_pitch_at_and_above_default_draws(bus_pitch):
    assert draw_bus_row(views.new_layout(), bus_pitch).ports["d"].metal == "met2"


@pytest.mark.parametrize("bus_pitch", [BUS_PITCH - 5, BUS_PITCH + 2, 420.0, None, True])
def test_bad_bus_pitch_is_refused(bus_pitch):
    with pytest.raises(DeviceError, match="bus pitch"):
        draw_bus_row(views.new_layout(), bus_pitch)


# ----------------------------------------------------------------------
# Dummy straps to the ring
# ----------------------------------------------------------------------


def strapped_cell(side):
    layout = views.new_layout()
    cell = layout.create_cell("strapped")
    shape(cell, "diff", db.Box(0, 0, 2000, 1000))
    pad = shape(cell, "li1", db.Box(800, 1340, 1200, 1610))
    ring_around(cell, "p", [(pad, side)])
    return layout, cell


@pytest.mark.parametrize("side", ["up", "down", "left", "right"])
def test_dummy_strap_reaches_the_ring(side):
    layout, cell = strapped_cell(side)
    li1 = db.Region(cell.shapes(layout.layer(*tech.layer("li1")))).merged()
    tap = db.Region(cell.shapes(layout.layer(*tech.layer("tap")))).merged()
    pad = db.Region(db.Box(800, 1340, 1200, 1610))
    joined = [polygon for polygon in li1.each() if not (db.Region(polygon) & pad).is_empty()]
    assert len(joined) == 1
    assert not (db.Region(joined[0]) & tap).is_empty()

    # The strap leaves the pad on the side asked and on no other
    pad = db.Box(800, 1340, 1200, 1610)
    straps = [item.box for item in cell.shapes(layout.layer(*tech.layer("li1"))).each()
              if item.is_box() and item.box != pad and item.box.overlaps(pad)]
    assert len(straps) == 1
    box = straps[0]
    grown = {"left": box.left < pad.left, "right": box.right > pad.right,
             "down": box.bottom < pad.bottom, "up": box.top > pad.top}
    assert [name for name, out in grown.items() if out] == [side]


@pytest.mark.parametrize("side", ["sideways", None, "UP"])
def test_unknown_strap_side_draws_nothing(side):
    layout = views.new_layout()
    cell = layout.create_cell("strapped")
    shape(cell, "diff", db.Box(0, 0, 2000, 1000))
    pad = db.Box(800, 1340, 1200, 1610)
    before = sum(cell.shapes(index).size() for index in layout.layer_indexes())
    with pytest.raises(RingError, match="strap side"):
        ring_around(cell, "p", [(pad, side)])
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == before


# ----------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------


def import_devices(environ):
    return subprocess.run([PYTHON, "-c", "import redpal.devices"], capture_output=True,
                          text=True, cwd=ROOT, env=environ, timeout=120)


def test_missing_pdk_root_is_named():
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = import_devices(environ)
    assert result.returncode != 0
    assert "TechError" in result.stderr
    assert "PDK_ROOT is not set" in result.stderr


def test_kit_without_sky130a_is_named(tmp_path):
    (tmp_path / "nokit").mkdir()
    result = import_devices(dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode != 0
    assert "TechError" in result.stderr
    assert f"PDK_ROOT={tmp_path} holds no sky130A folder" in result.stderr


def test_good_pdk_root_imports():
    result = import_devices(dict(os.environ, PDK_ROOT="/opt/pdk"))
    assert result.returncode == 0, result.stderr
