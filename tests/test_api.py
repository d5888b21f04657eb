# ----------------------------------------------------------------------
# test_api.py   public entry points and refused inputs
# ----------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys

import pytest

from scripts import PYTHON, ROOT, load

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db

import redpal
from redpal import place, tech, views
from redpal.place import PatternError

guard_rings = load("guard_rings", os.path.join(ROOT, "checks", "guard_rings.py"))

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def shape_count(layout):
    return sum(cell.shapes(index).size() for cell in layout.each_cell()
               for index in layout.layer_indexes())


def state(layout):
    return sorted(cell.name for cell in layout.each_cell()), shape_count(layout)


def labels(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append(shape.text.string)
    return found


# ----------------------------------------------------------------------
# Package exports
# ----------------------------------------------------------------------

EXPORTS = [
    "nfet_01v8", "pfet_01v8", "diff_pair", "current_mirror", "placement",
    "unit_array", "array_placement", "write_placement", "read_placement", "ArrayPlacement",
    "new_layout", "insert", "block_ring", "top_cell", "add_pins", "write_gds", "Port",
    "draw_ring", "via_stack", "Pattern", "common_centroid_row", "common_centroid_grid",
    "check_common_centroid",
    "TechError", "DeviceError", "PatternError", "RingError", "ContactError", "CellError",
    "ArrayError",
]


@pytest.mark.parametrize("name", EXPORTS)
def test_package_exports(name):
    assert hasattr(redpal, name), name


def test_pair_module_and_function_are_apart():
    import importlib

    module = importlib.import_module("redpal.primitives.pair")
    assert callable(module.diff_pair)
    assert callable(redpal.primitives.diff_pair)
    assert not callable(module)


def test_array_module_and_function_are_apart():
    import importlib

    module = importlib.import_module("redpal.primitives.array")
    assert callable(module.unit_array)
    assert redpal.primitives.unit_array is module.unit_array
    assert not callable(module)


PUBLIC = [
    ("redpal.tech",               ["kit_root", "kit_file", "read_layers", "load", "layer",
                                   "pin_layer", "label_layer"]),
    ("redpal.rules",              ["rule"]),
    ("redpal.contacts",           ["snap_down", "snap_up", "shape", "cut_array", "cover",
                                   "grow_to_area", "via_stack"]),
    ("redpal.devices.mos",        ["check_size", "draw_row", "mos", "nfet_01v8", "pfet_01v8"]),
    ("redpal.guard_ring",         ["side_boxes", "ring_region", "draw_ring", "around",
                                   "ring_around"]),
    ("redpal.place",              ["centroid", "check_common_centroid", "common_centroid_row",
                                   "common_centroid_grid", "interdigitated_row", "ringed",
                                   "as_pattern", "check_whole", "check_counts"]),
    ("redpal.primitives.pair",    ["unit_pitch", "pair_pattern", "diff_pair", "placement"]),
    ("redpal.primitives.mirror",  ["mirror_ratios", "current_mirror"]),
    ("redpal.primitives.rows",    ["unit_pitch", "row_pitch", "unit_pattern", "place_units",
                                   "end_dummies", "check_rows", "check_given", "fingers", "draw_units"]),
    ("redpal.primitives.array",   ["unit_array", "array_placement", "write_placement",
                                   "read_placement", "record_path", "port_label"]),
    ("redpal.views",              ["add_pins", "new_layout", "write_gds", "insert", "block_ring",
                                   "top_cell"]),
    ("redpal.cells",              ["cached", "create", "record"]),
]


@pytest.mark.parametrize("module_name, names", PUBLIC, ids=[name for name, _ in PUBLIC])
def test_public_functions_have_docstrings(module_name, names):
    import importlib

    module = importlib.import_module(module_name)
    bare = [name for name in names if not (getattr(module, name).__doc__ or "").strip()]
    assert bare == []


# Generators document every parameter with its unit and the ports they return
GENERATORS = {
    "nfet_01v8":       (["width", "length", "fingers", "dummies", "(nm)"], ["d", "g", "s", "b"]),
    "pfet_01v8":       (["width", "length", "fingers", "dummies", "(nm)"], ["d", "g", "s", "b"]),
    "diff_pair":       (["kind", "width", "length", "units", "dummies", "pattern", "rows", "(nm)"],
                        ["da", "db", "ga", "gb", "s", "b"]),
    "current_mirror":  (["kind", "width", "length", "ratios", "rows", "dummies", "pattern", "(nm)"],
                        ["dr", "d1", "d2", "s", "b"]),
    "unit_array":      (["unit", "pitch_x", "pitch_y", "pattern", "columns", "rows", "dummy",
                         "dummies", "label", "(nm)"],
                        ["P_c_r"]),
}


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_generator_docstring_names_parameters_and_ports(name):
    text = getattr(redpal, name).__doc__
    words, ports = GENERATORS[name]
    assert [word for word in words if word not in text] == []
    assert "Ports" in text
    assert "Raises" in text
    assert [port for port in ports if not re.search(rf"\b{port}\b", text)] == []


# ----------------------------------------------------------------------
# Garbled layer file
# ----------------------------------------------------------------------


def test_garbled_layer_file_names_the_file(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_bytes(bytes(random.Random(6).getrandbits(8) for _ in range(4096)))
    with pytest.raises(tech.TechError) as raised:
        tech.read_layers(str(path))
    assert str(path) in str(raised.value)


def test_layer_file_without_entries_names_the_file(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("<layer-properties></layer-properties>\n")
    with pytest.raises(tech.TechError) as raised:
        tech.read_layers(str(path))
    assert str(path) in str(raised.value)


def test_missing_layer_file_names_the_file(tmp_path):
    path = tmp_path / "missing.lyp"
    with pytest.raises(tech.TechError) as raised:
        tech.read_layers(str(path))
    assert str(path) in str(raised.value)


# ----------------------------------------------------------------------
# A cell of the generator's name already in the layout
# ----------------------------------------------------------------------


def foreign_layout(tmp_path, draw):
    """A layout read back from GDS that holds the cells draw() made."""
    original = views.new_layout()
    cell, _ = draw(original)
    path = views.write_gds(cell, str(tmp_path / "drawn.gds"))
    layout = views.new_layout()
    layout.read(path)
    return layout, cell.name


DRAWERS = {
    "nfet":       lambda layout: redpal.nfet_01v8(layout, 1000, 150, 2),
    "pfet":       lambda layout: redpal.pfet_01v8(layout, 1000, 150, 2),
    "pair":       lambda layout: redpal.diff_pair(layout, units=2),
    "pair_rows":  lambda layout: redpal.diff_pair(layout, units=4, rows=2),
    "mirror":     lambda layout: redpal.current_mirror(layout, ratios=(1, 2, 2), rows=2),
}


@pytest.mark.parametrize("name", sorted(DRAWERS))
def test_cell_read_from_gds_is_named_not_a_key_error(tmp_path, name):
    layout, cell_name = foreign_layout(tmp_path, DRAWERS[name])
    before = state(layout)
    with pytest.raises(redpal.CellError) as raised:
        DRAWERS[name](layout)
    assert cell_name in str(raised.value)
    assert state(layout) == before


def test_foreign_cell_of_the_same_name_is_refused():
    layout = views.new_layout()
    name = "nfet_01v8_w1000_l150_f2_d0"
    layout.create_cell(name)
    with pytest.raises(redpal.CellError, match=name):
        redpal.nfet_01v8(layout, 1000, 150, 2)


def test_deleted_cell_is_drawn_again():
    layout = views.new_layout()
    first, first_ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    layout.delete_cell(first.cell_index())
    second, second_ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    assert second_ports == first_ports
    assert not second.bbox().empty()


def test_two_layouts_keep_their_own_cells():
    first, second = views.new_layout(), views.new_layout()
    cell_one, ports_one = redpal.nfet_01v8(first, 1000, 150, 2)
    cell_two, ports_two = redpal.nfet_01v8(second, 1000, 150, 2)
    assert cell_one.layout() is first and cell_two.layout() is second
    assert ports_one == ports_two


# ----------------------------------------------------------------------
# Pattern against units or dummies
# ----------------------------------------------------------------------

# pattern, units, dummies: each disagrees with the pattern
DISAGREE = [
    ("DABBAD",         4,    None),
    ("DABBAD",         None, 2),
    ("DABBAD",         None, 0),
    ("ABBA",           None, 1),
    ("DABBAABBAD",     2,    None),
    ("DABBAABBAD",     4,    2),
    ("DABBAD/DBAABD",  2,    None),
    ("DABBAD/DBAABD",  None, 0),
]


@pytest.mark.parametrize("pattern, units, dummies", DISAGREE)
def test_pattern_disagreeing_with_units_or_dummies_is_refused(pattern, units, dummies):
    layout = views.new_layout()
    before = state(layout)
    arguments = {key: value for key, value in (("units", units), ("dummies", dummies))
                 if value is not None}
    with pytest.raises(PatternError) as raised:
        redpal.diff_pair(layout, pattern=pattern, **arguments)
    assert pattern in str(raised.value)
    assert state(layout) == before


# pattern, units, dummies: each agrees with the pattern
AGREE = [
    ("DABBAD",         2,    1),
    ("DABBAD",         2,    None),
    ("DABBAD",         None, 1),
    ("ABBA",           2,    0),
    ("DABBAABBAD",     4,    1),
    ("DABBAD/DBAABD",  4,    1),
]


@pytest.mark.parametrize("pattern, units, dummies", AGREE)
def test_pattern_agreeing_with_units_or_dummies_draws(pattern, units, dummies):
    layout = views.new_layout()
    arguments = {key: value for key, value in (("units", units), ("dummies", dummies))
                 if value is not None}
    cell, ports = redpal.diff_pair(layout, pattern=pattern, **arguments)
    assert str(redpal.placement(layout, cell).pattern) == pattern


# ----------------------------------------------------------------------
# Pins on a layer that cannot carry one
# ----------------------------------------------------------------------


@pytest.mark.parametrize("position", ["first", "last"])
def test_pin_on_unpinnable_layer_draws_nothing(position):
    layout = views.new_layout()
    cell, ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    bad = {"poly_port": views.Port("poly_port", "poly", db.Box(0, 0, 200, 200))}
    given = {**bad, **ports} if position == "first" else {**ports, **bad}
    before = state(layout)
    with pytest.raises(ValueError, match="poly_port"):
        views.add_pins(top, given)
    assert state(layout) == before


def test_pin_that_is_no_port_draws_nothing():
    layout = views.new_layout()
    top = layout.create_cell("top")
    before = state(layout)
    with pytest.raises(ValueError, match="'g'"):
        views.add_pins(top, {"d": views.Port("d", "met1", db.Box(0, 0, 300, 300)), "g": (0, 0)})
    assert state(layout) == before


# ----------------------------------------------------------------------
# Pattern errors quote the pattern
# ----------------------------------------------------------------------

QUOTED = [
    ("rows differ",       ["ABBA", "AB"],         "ABBA/AB"),
    ("rows differ parse", "ABBA/AB",              "ABBA/AB"),
    ("empty row",         ["ABBA", ""],           "ABBA/"),
    ("lower case",        ["abba"],               "abba"),
    ("stray in second",   ["ABBA", "A-BA"],       "ABBA/A-BA"),
    ("dummies only",      ["DDD", "DDD"],         "DDD/DDD"),
    ("row not text",      ["ABBA", 5],            "5"),
    ("rows not a list",   "ABBA",                 "ABBA"),
]


@pytest.mark.parametrize("label, rows, quoted", QUOTED, ids=[label for label, _, _ in QUOTED])
def test_pattern_error_quotes_the_pattern(label, rows, quoted):
    with pytest.raises(PatternError) as raised:
        if label == "rows differ parse":
            place.Pattern.parse(rows)
        else:
            place.Pattern(rows)
    assert quoted in str(raised.value)


def test_centroid_error_quotes_the_pattern():
    pattern = place.Pattern.parse("DAABBD")
    with pytest.raises(PatternError, match="DAABBD"):
        place.check_common_centroid(pattern, 880, 880)


# ----------------------------------------------------------------------
# Top cells with several devices
# ----------------------------------------------------------------------


def test_insert_prefixes_nets_and_moves_ports():
    layout = views.new_layout()
    cell, ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    top = layout.create_cell("top")
    placed = views.insert(top, cell, ports, origin=(5000, -1000), prefix="m1_")
    assert sorted(placed) == ["m1_b", "m1_d", "m1_g", "m1_s"]
    assert placed["m1_d"].net == "m1_d"
    assert placed["m1_d"].box == ports["d"].box.moved(5000, -1000)


def test_insert_renames_nets():
    layout = views.new_layout()
    cell, ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    top = layout.create_cell("top")
    placed = views.insert(top, cell, ports, prefix="m1_", nets={"b": "vss", "s": "vss_s"})
    assert placed["vss"].net == "vss"
    assert placed["vss_s"].net == "vss_s"
    assert "m1_d" in placed


@pytest.mark.parametrize("origin", [(2, 0), (0, 7), (1.5, 0), "0,0", (0,)])
def test_insert_refuses_bad_origin(origin):
    layout = views.new_layout()
    cell, ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    top = layout.create_cell("top")
    before = state(layout)
    with pytest.raises(ValueError):
        views.insert(top, cell, ports, origin=origin)
    assert state(layout) == before


def test_insert_refuses_unknown_rename():
    layout = views.new_layout()
    cell, ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    top = layout.create_cell("top")
    before = state(layout)
    with pytest.raises(ValueError, match="x"):
        views.insert(top, cell, ports, nets={"x": "vss"})
    assert state(layout) == before


def test_two_devices_get_distinct_labels(tmp_path):
    layout = views.new_layout()
    top = layout.create_cell("two")
    first, first_ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    second, second_ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    ports = {}
    ports.update(views.insert(top, first, first_ports, prefix="m1_"))
    ports.update(views.insert(top, second, second_ports,
                              origin=(first.bbox().right + 2000, 0), prefix="m2_"))
    views.add_pins(top, ports)
    path = views.write_gds(top, str(tmp_path / "two.gds"))
    found = labels(path)
    assert len(found) == len(set(found)) == 8


def test_block_ring_encloses_everything():
    layout = views.new_layout()
    cell, ports = redpal.nfet_01v8(layout, 1000, 150, 2)
    top = layout.create_cell("top")
    views.insert(top, cell, ports)
    inside = top.bbox()
    port = views.block_ring(top, "p", net="sub")
    assert port.net == "sub" and port.metal == "met1"
    assert top.bbox().contains(inside.p1) and top.bbox().contains(inside.p2)
    assert top.bbox() != inside


def test_block_ring_on_empty_cell_is_refused():
    layout = views.new_layout()
    top = layout.create_cell("top")
    with pytest.raises(redpal.RingError):
        views.block_ring(top, "p")


# ----------------------------------------------------------------------
# The README's usage example
# ----------------------------------------------------------------------


def readme_example():
    text = open(os.path.join(ROOT, "README.md"), encoding="utf-8").read()
    section = text.split("## 5. Using the library", 1)
    assert len(section) == 2, "README has no section '5. Using the library'"
    blocks = re.findall(r"```python\n(.*?)```", section[1].split("\n## ", 1)[0], re.S)
    assert len(blocks) == 1, "the usage section holds one python example"
    return blocks[0]


def test_readme_example_runs_as_written(tmp_path):
    script = tmp_path / "example.py"
    script.write_text(readme_example())
    environ = dict(os.environ, PYTHONPATH=ROOT)
    result = subprocess.run([PYTHON, str(script)], capture_output=True, text=True,
                            cwd=str(tmp_path), env=environ, timeout=300)
    assert result.returncode == 0, result.stderr

    written = sorted(name for name in os.listdir(tmp_path) if name.endswith(".gds"))
    assert written == ["amplifier.gds"]
    path = str(tmp_path / "amplifier.gds")
    found = labels(path)
    assert len(found) == len(set(found))
    assert set(found) >= {"m1_d", "m1_g", "m1_s", "m1_b", "pair_da", "pair_db",
                          "pair_ga", "pair_gb", "pair_s", "pair_b"}
    assert guard_rings.check(path) == []
