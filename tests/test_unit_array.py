# ----------------------------------------------------------------------
# test_unit_array.py   unit arrays, dummy rings and placement records
# ----------------------------------------------------------------------

import json
import os
import random
import sys

import pytest

from scripts import ROOT, load

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db

from redpal import place, tech, views
from redpal.cells import CellError
from redpal.contacts import shape
from redpal.place import PatternError
from redpal.primitives.array import (
    ArrayError,
    ArrayPlacement,
    array_placement,
    read_placement,
    record_path,
    unit_array,
    write_placement,
)

GALLERY = os.path.join(ROOT, "gallery")

# The test unit's bounding box, away from its origin on purpose
UNIT_BOX    = db.Box(-200, -100, 800, 700)
UNIT_WIDTH  = UNIT_BOX.width()
UNIT_HEIGHT = UNIT_BOX.height()

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def state(layout):
    shapes = sum(cell.shapes(index).size() for cell in layout.each_cell()
                 for index in layout.layer_indexes())
    return sorted(cell.name for cell in layout.each_cell()), shapes


def make_unit(layout, name="unit", box=UNIT_BOX):
    """A cell with a met2 port p and a met1 port q, filling box on a marker layer."""
    cell = layout.create_cell(name)
    shape(cell, "prbnd", box)
    p = shape(cell, "met2", db.Box(box.left + 100, box.bottom + 100, box.left + 400, box.bottom + 400))
    q = shape(cell, "met1", db.Box(box.right - 400, box.top - 400, box.right - 100, box.top - 100))
    return cell, {"p": views.Port("p", "met2", p), "q": views.Port("q", "met1", q)}


def drawn(layout, cell):
    """{(x, y): child name} of every placed child's lower left corner, arrays expanded."""
    found = {}
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for trans in instance.cell_inst.each_trans():
            corner = trans * child.bbox().p1
            assert (corner.x, corner.y) not in found
            found[(corner.x, corner.y)] = child.name
    return found


def expected(record, unit, dummy):
    return {(x, y): (dummy if letter == place.DUMMY else unit).name
            for letter, _, _, x, y in record.units()}


def texts(layout, cell, metal):
    """{text: (x, y)} on a metal's label layer of cell alone."""
    index = layout.layer(*tech.label_layer(metal))
    found = {}
    for item in cell.shapes(index).each():
        if item.is_text():
            found[item.text.string] = (item.text.x, item.text.y)
    return found


# ----------------------------------------------------------------------
# Record against the drawn instances
# ----------------------------------------------------------------------

# name: (pattern, columns, rows, own dummy cell, dummies)
LAYOUTS = {
    "same dummy":       (None, 3, 2, False, 1),
    "own dummy":        ("AB/BA", None, None, True, 1),
    "inner dummies":    ("ADB/BDA", None, None, True, 1),
    "wide ring":        ("ABC", None, None, True, 2),
    "one unit":         (None, 1, 1, False, 1),
}


@pytest.mark.parametrize("name", sorted(LAYOUTS))
def test_record_matches_drawn_instances(name):
    pattern, columns, rows, own, dummies = LAYOUTS[name]
    layout = views.new_layout()
    unit = make_unit(layout)
    dummy = make_unit(layout, "dummy") if own else unit
    cell, _ = unit_array(layout, unit, 1100, 900, pattern=pattern, columns=columns, rows=rows,
                         dummy=dummy if own else None, dummies=dummies, label="p")
    record = array_placement(layout, cell)
    assert drawn(layout, cell) == expected(record, unit[0], dummy[0])
    assert len(record.units()) == record.pattern.columns * record.pattern.row_count


def test_record_matches_instances_read_back_from_gds(tmp_path):
    layout = views.new_layout()
    unit, dummy = make_unit(layout), make_unit(layout, "dummy")
    cell, _ = unit_array(layout, unit, 1100, 900, pattern="AAB/BAA", dummy=dummy, label="p")
    record = array_placement(layout, cell)
    path = views.write_gds(cell, str(tmp_path / "array.gds"))

    read = db.Layout()
    read.read(path)
    again = read.cell(cell.name)
    assert drawn(read, again) == expected(record, unit[0], dummy[0])
    assert sorted(instance.is_regular_array() for instance in again.each_inst()).count(True) == 5


def test_equal_cells_are_one_array_instance():
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, _ = unit_array(layout, unit, 1000, 800, columns=64, rows=64, label="p")
    instances = list(cell.each_inst())
    assert len(instances) == 1
    array = instances[0].cell_inst
    assert (array.na, array.nb) == (66, 66)
    assert (array.a, array.b) == (db.Vector(1000, 0), db.Vector(0, 800))


def test_own_dummy_ring_is_five_instances():
    layout = views.new_layout()
    unit, dummy = make_unit(layout), make_unit(layout, "dummy")
    cell, _ = unit_array(layout, unit, 1000, 800, columns=4, rows=3, dummy=dummy, label="p")
    sizes = sorted((layout.cell(instance.cell_index).name, instance.cell_inst.na, instance.cell_inst.nb)
                   for instance in cell.each_inst())
    assert sizes == [("dummy", 1, 3), ("dummy", 1, 3), ("dummy", 6, 1), ("dummy", 6, 1),
                     ("unit", 4, 3)]


# ----------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------


@pytest.mark.parametrize("dummies", [1, 2, 3])
def test_dummy_ring_is_complete(dummies):
    layout = views.new_layout()
    unit, dummy = make_unit(layout), make_unit(layout, "dummy")
    cell, _ = unit_array(layout, unit, 1000, 800, pattern="ABA/BAB", dummy=dummy,
                         dummies=dummies, label="p")
    record = array_placement(layout, cell)
    columns, rows = 3 + 2 * dummies, 2 + 2 * dummies
    assert (record.pattern.columns, record.pattern.row_count) == (columns, rows)

    ring = {(column, row) for column in range(columns) for row in range(rows)
            if min(column, row, columns - 1 - column, rows - 1 - row) < dummies}
    letters = {(column, row): letter for letter, column, row, _, _ in record.units()}
    assert {position for position, letter in letters.items() if letter == place.DUMMY} == ring
    assert len(ring) == columns * rows - 6

    placed = drawn(layout, cell)
    for column, row in ring:
        assert placed[(column * 1000, row * 800)] == "dummy"


def test_inner_dummy_is_kept_and_ring_added():
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, _ = unit_array(layout, unit, 1000, 800, pattern="ADA", label="p")
    assert str(array_placement(layout, cell).pattern) == "DDDDD/DADAD/DDDDD"


# ----------------------------------------------------------------------
# Pitch
# ----------------------------------------------------------------------


def test_pitch_at_unit_size_draws():
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, _ = unit_array(layout, unit, UNIT_WIDTH, UNIT_HEIGHT, columns=2, rows=2, label="p")
    record = array_placement(layout, cell)
    assert drawn(layout, cell) == expected(record, unit[0], unit[0])
    assert cell.bbox() == db.Box(0, 0, 4 * UNIT_WIDTH, 4 * UNIT_HEIGHT)


@pytest.mark.parametrize("pitch_x, pitch_y", [
    (UNIT_WIDTH - 5, UNIT_HEIGHT),
    (UNIT_WIDTH, UNIT_HEIGHT - 5),
    (UNIT_WIDTH - 5, UNIT_HEIGHT - 5),
])
def test_pitch_just_below_unit_size_is_refused(pitch_x, pitch_y):
    layout = views.new_layout()
    unit = make_unit(layout)
    before = state(layout)
    with pytest.raises(ArrayError, match="smaller than the unit"):
        unit_array(layout, unit, pitch_x, pitch_y, columns=2, rows=2, label="p")
    assert state(layout) == before


@pytest.mark.parametrize("grow_x, grow_y", [(5, 0), (0, 5)])
def test_pitch_below_a_larger_dummy_is_refused(grow_x, grow_y):
    layout = views.new_layout()
    unit = make_unit(layout)
    wide = UNIT_BOX.enlarged(0, 0)
    wide.right += grow_x
    wide.top += grow_y
    dummy = make_unit(layout, "dummy", wide)
    before = state(layout)
    with pytest.raises(ArrayError, match="smaller than the dummy"):
        unit_array(layout, unit, UNIT_WIDTH, UNIT_HEIGHT, columns=2, rows=2, dummy=dummy, label="p")
    assert state(layout) == before


@pytest.mark.parametrize("pitch_x, pitch_y", [(1300, 1000), (1000, 1300)])
def test_unequal_pitches_place_columns_and_rows(pitch_x, pitch_y):
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, ports = unit_array(layout, unit, pitch_x, pitch_y, pattern="AB/CA", label="p")
    record = array_placement(layout, cell)
    for letter, column, row, x, y in record.units():
        assert (x, y) == (column * pitch_x, row * pitch_y)
    assert record.letter(1, 2) == "A" and record.letter(2, 1) == "A"
    assert record.letter(2, 2) == "B" and record.letter(1, 1) == "C"
    assert drawn(layout, cell) == expected(record, unit[0], unit[0])

    start = unit[1]["p"].box
    moved = ports["p_2_1"].box
    assert (moved.left - start.left, moved.bottom - start.bottom) == \
        (2 * pitch_x - UNIT_BOX.left, 1 * pitch_y - UNIT_BOX.bottom)
    assert cell.bbox() == db.Box(0, 0, 4 * pitch_x - (pitch_x - UNIT_WIDTH),
                                 4 * pitch_y - (pitch_y - UNIT_HEIGHT))


# ----------------------------------------------------------------------
# Ports and labels
# ----------------------------------------------------------------------


def test_every_position_has_every_port_and_one_label():
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, ports = unit_array(layout, unit, 1000, 800, columns=3, rows=2, label="p")
    positions = [(column, row) for column in range(5) for row in range(4)]
    assert sorted(ports) == sorted(f"{name}_{column}_{row}" for column, row in positions
                                   for name in ("p", "q"))
    assert all(port.net == name for name, port in ports.items())

    labels = texts(layout, cell, "met2")
    record = array_placement(layout, cell)
    assert sorted(labels) == sorted(record.label(column, row) for column, row in positions)
    assert record.label(4, 3) == "p_4_3"
    for name, (x, y) in labels.items():
        assert ports[name].box.center() == db.Point(x, y)
        assert ports[name].metal == "met2"
    assert texts(layout, cell, "met1") == {}


def test_label_on_another_port_uses_its_metal():
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, _ = unit_array(layout, unit, 1000, 800, columns=1, rows=1, label="q")
    assert len(texts(layout, cell, "met1")) == 9
    assert array_placement(layout, cell).metal == "met1"


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------


def no_ports(layout):
    cell, _ = make_unit(layout, "bare")
    return cell, {}


KEPT = []


def other_layout(layout):
    KEPT.append(views.new_layout())
    return make_unit(KEPT[-1], "stranger")


def destroyed_cell(layout):
    cell, ports = make_unit(views.new_layout(), "gone")
    return cell, ports


def empty_cell(layout):
    return layout.create_cell("empty"), {"p": views.Port("p", "met2", db.Box(0, 0, 100, 100))}


def poly_port(layout):
    cell, ports = make_unit(layout, "poly_unit")
    ports["p"] = views.Port("p", "poly", ports["p"].box)
    return cell, ports


def not_a_port(layout):
    cell, ports = make_unit(layout, "odd_unit")
    ports["p"] = (0, 0)
    return cell, ports


# label: (unit maker or None, keyword changes, error)
REFUSED = {
    "pitch zero":           (None, {"pitch_x": 0}, ArrayError),
    "pitch negative":       (None, {"pitch_y": -1000}, ArrayError),
    "pitch float":          (None, {"pitch_x": 1000.0}, ArrayError),
    "pitch bool":           (None, {"pitch_y": True}, ArrayError),
    "pitch text":           (None, {"pitch_x": "1000"}, ArrayError),
    "pitch off grid":       (None, {"pitch_x": 1002}, ArrayError),
    "unit without ports":   (no_ports, {}, ArrayError),
    "unit of other layout": (other_layout, {}, ArrayError),
    "unit destroyed":       (destroyed_cell, {}, ArrayError),
    "empty unit":           (empty_cell, {}, ArrayError),
    "port on poly":         (poly_port, {}, ArrayError),
    "port not a Port":      (not_a_port, {}, ArrayError),
    "unit not a pair":      (lambda layout: "unit", {}, ArrayError),
    "label not a port":     (None, {"label": "x"}, ArrayError),
    "no ring":              (None, {"dummies": 0}, ArrayError),
    "ring not whole":       (None, {"dummies": 1.5}, ArrayError),
    "no size":              (None, {"columns": None, "rows": None}, ArrayError),
    "columns only":         (None, {"rows": None}, ArrayError),
    "zero columns":         (None, {"columns": 0}, ArrayError),
    "rows not whole":       (None, {"rows": 2.0}, ArrayError),
    "empty pattern":        (None, {"pattern": "", "columns": None, "rows": None}, PatternError),
    "garbled pattern":      (None, {"pattern": "AB/A", "columns": None, "rows": None}, PatternError),
    "lower case pattern":   (None, {"pattern": "ab/ba", "columns": None, "rows": None}, PatternError),
    "dummies only pattern": (None, {"pattern": "DD/DD", "columns": None, "rows": None}, PatternError),
    "pattern not text":     (None, {"pattern": 5, "columns": None, "rows": None}, PatternError),
    "columns disagree":     (None, {"pattern": "AB/BA", "columns": 3, "rows": None}, PatternError),
    "rows disagree":        (None, {"pattern": "AB/BA", "columns": None, "rows": 3}, PatternError),
    "both disagree":        (None, {"pattern": "AB/BA"}, PatternError),
}


@pytest.mark.parametrize("label", sorted(REFUSED))
def test_refused_input_draws_nothing(label):
    maker, changes, error = REFUSED[label]
    layout = views.new_layout()
    unit = maker(layout) if maker else make_unit(layout)
    arguments = {"pitch_x": 1000, "pitch_y": 800, "columns": 3, "rows": 4, "label": "p"}
    arguments.update(changes)
    before = state(layout)
    with pytest.raises(error):
        unit_array(layout, unit, **arguments)
    assert state(layout) == before


@pytest.mark.parametrize("maker", [no_ports, poly_port, empty_cell])
def test_refused_dummy_draws_nothing(maker):
    layout = views.new_layout()
    unit = make_unit(layout)
    dummy = maker(layout)
    before = state(layout)
    with pytest.raises(ArrayError, match="dummy"):
        unit_array(layout, unit, 1000, 800, columns=2, rows=2, dummy=dummy, label="p")
    assert state(layout) == before


def test_dummy_label_on_another_metal_is_refused():
    layout = views.new_layout()
    unit = make_unit(layout)
    cell, ports = make_unit(layout, "dummy")
    ports = {"p": ports["q"], "q": ports["p"]}
    before = state(layout)
    with pytest.raises(ArrayError, match="one label layer"):
        unit_array(layout, unit, 1000, 800, columns=2, rows=2, dummy=(cell, ports), label="p")
    assert state(layout) == before


def test_errors_are_value_errors():
    assert issubclass(ArrayError, ValueError)


# ----------------------------------------------------------------------
# Cells per layout
# ----------------------------------------------------------------------


def test_same_array_twice_is_one_cell():
    layout = views.new_layout()
    unit = make_unit(layout)
    first = unit_array(layout, unit, 1000, 800, pattern="AB/BA", label="p")
    second = unit_array(layout, unit, 1000, 800, pattern="AB/BA", label="p")
    assert first[0].cell_index() == second[0].cell_index()
    assert first[1] == second[1]


@pytest.mark.parametrize("change", [
    {"pattern": "BA/AB"}, {"pitch_x": 1005}, {"pitch_y": 805}, {"label": "q"}, {"dummies": 2},
])
def test_other_parameters_are_another_cell(change):
    layout = views.new_layout()
    unit = make_unit(layout)
    arguments = {"pitch_x": 1000, "pitch_y": 800, "pattern": "AB/BA", "label": "p"}
    first, _ = unit_array(layout, unit, **arguments)
    arguments.update(change)
    second, _ = unit_array(layout, unit, **arguments)
    assert first.cell_index() != second.cell_index()


def test_foreign_cell_of_the_same_name_is_refused(tmp_path):
    original = views.new_layout()
    cell, _ = unit_array(original, make_unit(original), 1000, 800, columns=2, rows=2, label="p")
    path = views.write_gds(cell, str(tmp_path / "array.gds"))
    layout = views.new_layout()
    layout.read(path)
    unit = (layout.cell("unit"), make_unit(views.new_layout())[1])
    before = state(layout)
    with pytest.raises(CellError, match=cell.name):
        unit_array(layout, unit, 1000, 800, columns=2, rows=2, label="p")
    assert state(layout) == before


def test_placement_of_foreign_cell_is_refused():
    layout = views.new_layout()
    cell, _ = make_unit(layout)
    with pytest.raises(CellError):
        array_placement(layout, cell)


# ----------------------------------------------------------------------
# Record file
# ----------------------------------------------------------------------


def written_record(tmp_path):
    layout = views.new_layout()
    unit, dummy = make_unit(layout), make_unit(layout, "dummy")
    cell, _ = unit_array(layout, unit, 1100, 900, pattern="AB/BC", dummy=dummy, label="p")
    record = array_placement(layout, cell)
    return record, write_placement(record, str(tmp_path / "gds" / "array.gds"))


def test_record_file_sits_beside_the_gds(tmp_path):
    _, path = written_record(tmp_path)
    assert path == str(tmp_path / "gds" / "array.json")
    assert record_path("build/gds/array_nfet_8x8.gds") == os.path.join("build", "gds", "array_nfet_8x8.json")


def test_record_file_round_trips(tmp_path):
    record, path = written_record(tmp_path)
    again = read_placement(path)
    assert isinstance(again, ArrayPlacement)
    assert again.as_dict() == record.as_dict()
    assert json.load(open(path))["units"][0] == ["D", 0, 0, 0, 0]


def garble(data, change):
    kind, key, value = change
    if kind == "set":
        data[key] = value
    elif kind == "drop":
        del data[key]
    elif kind == "unit":
        data["units"][key] = value
    return data


# label: change to the stored record
GARBLED = {
    "other format":     ("set", "format", "redpal unit_array placement 2"),
    "no format":        ("drop", "format", None),
    "unknown field":    ("set", "rotation", 90),
    "no units":         ("drop", "units", None),
    "no cell":          ("drop", "cell", None),
    "empty port":       ("set", "port", ""),
    "metal not text":   ("set", "metal", 2),
    "pitch as text":    ("set", "pitch_x", "1100"),
    "pitch zero":       ("set", "pitch_y", 0),
    "bad pattern":      ("set", "pattern", "DDDD/DAB/DDDD"),
    "origin short":     ("set", "origin", [0]),
    "unit moved":       ("unit", 5, ["A", 1, 1, 1100, 905]),
    "unit relettered":  ("unit", 5, ["C", 1, 1, 1100, 900]),
    "pattern swapped":  ("set", "pattern", "DDDD/DBAD/DBCD/DDDD"),
}


@pytest.mark.parametrize("label", sorted(GARBLED))
def test_garbled_record_fails_to_load(tmp_path, label):
    _, path = written_record(tmp_path)
    data = garble(json.load(open(path)), GARBLED[label])
    with open(path, "w") as stream:
        json.dump(data, stream)
    with pytest.raises(ArrayError) as raised:
        read_placement(path)
    assert path in str(raised.value)


@pytest.mark.parametrize("content", [b"", b"{\n \"format\": ", b"[1, 2, 3]", b"null",
                                     bytes(random.Random(10).getrandbits(8) for _ in range(512))])
def test_broken_record_file_fails_to_load(tmp_path, content):
    path = tmp_path / "array.json"
    path.write_bytes(content)
    with pytest.raises(ArrayError, match="array.json"):
        read_placement(str(path))


def test_missing_record_file_fails_to_load(tmp_path):
    with pytest.raises(ArrayError, match="missing.json"):
        read_placement(str(tmp_path / "missing.json"))


def test_record_without_a_ring_fails_to_load(tmp_path):
    _, path = written_record(tmp_path)
    data = json.load(open(path))
    bare = place.Placement(place.Pattern.parse("AB/BC"), data["pitch_x"], data["pitch_y"])
    data.update({"pattern": "AB/BC", "units": [list(unit) for unit in bare.units()]})
    with open(path, "w") as stream:
        json.dump(data, stream)
    with pytest.raises(ArrayError, match="dummy ring"):
        read_placement(path)


@pytest.mark.parametrize("column, row", [(-1, 0), (0, -1), (4, 0), (0, 4)])
def test_letter_outside_the_grid_is_refused(tmp_path, column, row):
    record, _ = written_record(tmp_path)
    assert record.letter(3, 3) == place.DUMMY
    with pytest.raises(PatternError, match="outside"):
        record.letter(column, row)


def test_only_array_records_are_written(tmp_path):
    record = place.Placement(place.Pattern.parse("AB"), 100, 100)
    with pytest.raises(ArrayError):
        write_placement(record, str(tmp_path / "pair.gds"))
    assert not (tmp_path / "pair.json").exists()


# ----------------------------------------------------------------------
# Tracing units to their nets by connectivity
# ----------------------------------------------------------------------

METALS = ("met1", "met2", "met3", "met4")
CUT_BETWEEN = {("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def trace(layout, top, record):
    """{(column, row): names of the top cell's pins on the unit's labelled net}.

    The unit comes from its label's text and place, the net from the drawn
    metals and vias alone.
    """
    # A flat copy gives every net in the top circuit, so cluster ids are unique
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat.flatten(flat_top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    metals = {name: l2n.make_layer(flat.layer(*tech.layer(name)), name) for name in METALS}
    for name in METALS:
        l2n.connect(metals[name])
    for (lower, upper), cut in CUT_BETWEEN.items():
        layer = l2n.make_layer(flat.layer(*tech.layer(cut)), cut)
        l2n.connect(layer)
        l2n.connect(metals[lower], layer)
        l2n.connect(layer, metals[upper])
    l2n.extract_netlist()

    def net_at(metal, x, y):
        net = l2n.probe_net(metals[metal], db.Point(x, y))
        return None if net is None else net.cluster_id

    pins = {}
    for metal in METALS:
        for name, (x, y) in texts(layout, top, metal).items():
            pins.setdefault(net_at(metal, x, y), []).append(name)

    array = layout.cell(record.cell)
    place_of = next(instance for instance in top.each_inst()
                    if instance.cell_index == array.cell_index()).trans
    found = {}
    for name, (x, y) in texts(layout, array, record.metal).items():
        _, column, row = name.rsplit("_", 2)
        point = place_of * db.Point(x, y)
        found[(int(column), int(row))] = sorted(pins.get(net_at(record.metal, point.x, point.y), []))
    return found


def gallery_array():
    if GALLERY not in sys.path:
        sys.path.insert(0, GALLERY)
    return load("array_nfet_8x8", os.path.join(GALLERY, "array_nfet_8x8.py")).draw()


def test_gallery_units_trace_to_their_letters():
    layout, top, record = gallery_array()
    found = trace(layout, top, record)
    assert len(found) == 100
    for letter, column, row, _, _ in record.units():
        if letter == place.DUMMY:
            # A dummy's drain is on its own ring, which meets the body pin only in the substrate
            assert found[(column, row)] in ([], ["b"])
        else:
            assert found[(column, row)] == ["d" + letter.lower()]


def wired_row(swap=None):
    """A row ABBA in its ring, each unit's port p dropped on met4 to a met3 bus per letter.

    swap: a column whose unit is dropped to the other letter's bus
    """
    layout = views.new_layout()
    unit = make_unit(layout)
    array, ports = unit_array(layout, unit, 1000, 800, pattern="ABBA", label="p")
    record = array_placement(layout, array)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))

    bus_y = {"A": -2000, "B": -3000}
    for letter, y in bus_y.items():
        bus = shape(top, "met3", db.Box(-500, y - 150, 6500, y + 150))
        views.add_pins(top, {letter: views.Port(letter.lower(), "met3", bus)})
    for letter, column, row, _, _ in record.units():
        if letter == place.DUMMY:
            continue
        if column == swap:
            letter = "B" if letter == "A" else "A"
        centre = ports[f"p_{column}_{row}"].box.center()
        shape(top, "via2", db.Box(centre.x - 100, centre.y - 100, centre.x + 100, centre.y + 100))
        shape(top, "met3", db.Box(centre.x - 150, centre.y - 150, centre.x + 150, centre.y + 150))
        shape(top, "via3", db.Box(centre.x - 100, centre.y - 100, centre.x + 100, centre.y + 100))
        shape(top, "met4", db.Box(centre.x - 150, bus_y[letter] - 150, centre.x + 150, centre.y + 150))
        shape(top, "via3", db.Box(centre.x - 100, bus_y[letter] - 100, centre.x + 100, bus_y[letter] + 100))
    return layout, top, record


def test_wired_row_traces_to_its_letters():
    layout, top, record = wired_row()
    found = trace(layout, top, record)
    assert {position: names for position, names in found.items() if names} == \
        {(1, 1): ["a"], (2, 1): ["b"], (3, 1): ["b"], (4, 1): ["a"]}


@pytest.mark.parametrize("column", [1, 2])
def test_miswired_unit_is_seen_by_the_trace_not_the_record(column):
    layout, top, record = wired_row(swap=column)
    found = trace(layout, top, record)
    wrong = [position for position, names in found.items()
             if names and names != [record.letter(*position).lower()]]
    assert wrong == [(column, 1)]
    assert str(record.pattern) == "DDDDDD/DABBAD/DDDDDD"
