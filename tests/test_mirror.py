# ----------------------------------------------------------------------
# test_mirror.py   current mirrors in one row or two
# ----------------------------------------------------------------------

import os
import sys
from fractions import Fraction

import pytest

from scripts import ROOT, load

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from redpal import place, views
from redpal.cells import CellError
from redpal.devices import DeviceError, nfet_01v8
from redpal.place import PatternError
from redpal.primitives import current_mirror, placement
from redpal.primitives.mirror import LETTERS, mirror_ratios
from redpal.primitives.rows import row_pitch, unit_pitch
from probe import Nets, finger_widths, half_turn_differences, unit_nets

guard_rings = load("guard_rings", os.path.join(ROOT, "checks", "guard_rings.py"))

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def refuses(error, call):
    """Run call on a layout that holds one device; it must raise and add no cell."""
    layout = views.new_layout()
    nfet_01v8(layout, 420, 150)
    before = sorted(cell.name for cell in layout.each_cell())
    with pytest.raises(error) as raised:
        call(layout)
    assert sorted(cell.name for cell in layout.each_cell()) == before
    return str(raised.value)


def expected_nets(letters):
    """Drain and gate net of each letter: A is the diode, outputs follow."""
    nets = {"D": ("s", "b")}
    for index, letter in enumerate(letters):
        nets[letter] = ("dr" if index == 0 else f"d{index}", "dr")
    return nets


def wrong_units(layout, cell, ports, length, width):
    """Count the units of the record, and list those whose drawn nets differ."""
    record = placement(layout, cell)
    nets = expected_nets(record.pattern.letters())
    found = unit_nets(Nets(layout, cell, ports), record, length, width)
    wrong = []
    for letter, drain, first, second in found:
        want_drain, want_gate = nets[letter]
        if (drain, first, second) != (want_drain, want_gate, want_gate):
            wrong.append((letter, drain, first, second))
    return len(found), wrong


def checked(cell, ports, folder):
    views.add_pins(cell, ports)
    path = views.write_gds(cell, os.path.join(str(folder), f"{cell.name}.gds"))
    return guard_rings.check(path)


# ----------------------------------------------------------------------
# Ratio sets
# ----------------------------------------------------------------------

# ratios, rows, pattern drawn, finger width drawn of 2000 nm
RATIO_SETS = [
    ((1, 1),       1, "DABBAD",                    1000),
    ((1, 4),       1, "DBBABBD",                   2000),
    ((4, 1),       1, "DAABAAD",                   2000),
    ((1, 2),       1, "DBABD",                     2000),
    ((2, 1),       1, "DABAD",                     2000),
    ((1, 2, 2),    1, "DBCACBD",                   2000),
    ((1, 3),       1, "DBABBBBABD",                1000),
    ((3, 3, 1),    1, None,                        2000),
    ((1, 1),       2, "DABD/DBAD",                 1000),
    ((1, 4),       2, "DBBABBD/DBBABBD",           1000),
    ((4, 1),       2, "DAABAAD/DAABAAD",           1000),
    ((1, 2, 2),    2, "DCBABCD/DBCACBD",           1000),
    ((2, 4, 4),    2, "DCBABCD/DBCACBD",           2000),
]


@pytest.mark.parametrize("ratios, rows, pattern, width", RATIO_SETS,
                         ids=[f"{':'.join(map(str, r))}-{n}row" for r, n, _, _ in RATIO_SETS])
def test_ratio_set_has_exact_centroid(ratios, rows, pattern, width):
    layout = views.new_layout()
    cell, ports = current_mirror(layout, "nfet_01v8", width=2000, length=150, ratios=ratios,
                                 rows=rows)
    record = placement(layout, cell)

    if pattern is not None:
        assert str(record.pattern) == pattern
    assert record.pattern.row_count == rows
    pitch_y = unit_pitch(150) if rows == 1 else row_pitch(width, len(ratios))
    assert (record.pitch_x, record.pitch_y) == (unit_pitch(150), pitch_y)
    centre = place.check_common_centroid(record.pattern, record.pitch_x, record.pitch_y)
    assert all(record.centre(letter) == centre for letter in record.pattern.letters())

    assert finger_widths(cell) == [width]
    counts = record.pattern.counts()
    scale = 2000 // width
    assert [counts[letter] for letter in LETTERS[:len(ratios)]] == [scale * units for units in ratios]
    assert sorted(ports) == sorted(["dr", "s", "b"] + [f"d{index}" for index in range(1, len(ratios))])


def test_three_three_one_keeps_a_row_that_is_no_palindrome():
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=2000, ratios=(3, 3, 1))
    row = placement(layout, cell).pattern.rows[0]
    assert row != row[::-1]


def test_one_to_four_centre_by_hand():
    # DBBABBD at unit pitch 2 * (500 + 290) = 1580 nm: A at unit 3, centre
    # 3.5 pitches = 5530 nm; B at 1, 2, 4, 5, mean 3.5 pitches likewise
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=2000, length=500, ratios=(1, 4))
    record = placement(layout, cell)
    assert record.centre("A") == record.centre("B") == (Fraction(5530), Fraction(790))


@pytest.mark.parametrize("first, second", [((1, 4), (4, 1)), ((1, 2), (2, 1)), ((1, 3), (3, 1))])
def test_unequal_counts_in_both_orders(first, second):
    layout = views.new_layout()
    drawn = []
    for ratios in (first, second):
        cell, _ = current_mirror(layout, width=2000, ratios=ratios)
        record = placement(layout, cell)
        counts = record.pattern.counts()
        assert counts["A"] * ratios[1] == counts["B"] * ratios[0]
        assert record.centre("A") == record.centre("B")
        drawn.append(cell.cell_index())
    assert drawn[0] != drawn[1]


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("ratios, rows", [((1, 4), 1), ((1, 1), 1), ((1, 2, 2), 2),
                                          ((1, 2, 2, 3), 2), ("1:2:2:2:2", 2), ((1, 3), 2)])
def test_mirror_draws_clean(tmp_path, kind, ratios, rows):
    layout = views.new_layout()
    cell, ports = current_mirror(layout, kind, width=1000, length=150, ratios=ratios, rows=rows)
    count, wrong = wrong_units(layout, cell, ports, 150, finger_widths(cell)[0])
    assert count == len(str(placement(layout, cell).pattern).replace("/", ""))
    assert wrong == []
    assert checked(cell, ports, tmp_path) == []


def test_every_gate_is_on_the_reference_drain():
    layout = views.new_layout()
    cell, ports = current_mirror(layout, width=2000, length=500, ratios=(1, 4))
    nets = Nets(layout, cell, ports)
    centre = ports["dr"].box.center()
    assert nets.at("met2", centre.x, centre.y) == "dr"
    gates = [unit[2] for unit in unit_nets(nets, placement(layout, cell), 500, 2000)
             if unit[0] != place.DUMMY]
    assert set(gates) == {"dr"}


@pytest.mark.parametrize("ratios", [(1, 2, 2), (1, 2, 2, 2, 2), (2, 4, 4)])
def test_matched_outputs_in_two_rows_turn_onto_each_other(ratios):
    # The outputs exchange nets but not shapes, so the drawing turns onto itself
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=2000, ratios=ratios, rows=2)
    assert half_turn_differences(cell) == []


def test_unequal_outputs_in_two_rows_are_no_half_turn():
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=2000, ratios=(1, 2, 4), rows=2)
    assert half_turn_differences(cell) != []


def test_given_pattern_draws_at_full_width():
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=1000, pattern="DCBABCD/DBCACBD")
    assert finger_widths(cell) == [1000]
    assert str(placement(layout, cell).pattern) == "DCBABCD/DBCACBD"


@pytest.mark.parametrize("arguments", [
    dict(pattern="DBBABBD", ratios=(1, 4)),
    dict(pattern="DBBABBD", ratios="1:4", rows=1, dummies=1),
    dict(pattern="BBABB", dummies=0),
])
def test_pattern_agreeing_with_ratios_draws(arguments):
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=1000, **arguments)
    assert str(placement(layout, cell).pattern) == arguments["pattern"]


def test_mirror_twice_is_one_cell():
    layout = views.new_layout()
    first, first_ports = current_mirror(layout, ratios=(1, 2, 2), rows=2)
    count = layout.cells()
    second, second_ports = current_mirror(layout, ratios="1:2:2", rows=2)
    assert second.cell_index() == first.cell_index()
    assert second_ports == first_ports
    assert layout.cells() == count


def test_placement_of_a_mirror_is_its_record():
    layout = views.new_layout()
    cell, _ = current_mirror(layout, ratios=(1, 4))
    assert str(placement(layout, cell).pattern) == "DBBABBD"


def test_placement_of_foreign_cell_is_refused():
    layout = views.new_layout()
    cell, _ = nfet_01v8(layout, 420, 150)
    with pytest.raises(CellError, match=cell.name):
        placement(layout, cell)


# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

GARBLED = [
    ("empty list",        []),
    ("empty tuple",       ()),
    ("zero",              [0, 1]),
    ("negative",          [1, -2]),
    ("fraction",          [1.5, 2]),
    ("whole float",       [1.0, 2]),
    ("bool",              [True, 1]),
    ("text in list",      ["1", "4"]),
    ("letter",            "1:x"),
    ("empty text",        ""),
    ("no output",         "1"),
    ("one in a list",     [1]),
    ("double colon",      "1::2"),
    ("minus in text",     "1:-2"),
    ("decimal in text",   "1:2.5"),
    ("none",              None),
    ("number",            4),
    ("dict",              {"A": 1, "B": 4}),
    ("too many",          [1] * (len(LETTERS) + 1)),
]


@pytest.mark.parametrize("label, ratios", GARBLED, ids=[label for label, _ in GARBLED])
def test_garbled_or_empty_ratios_are_refused(label, ratios):
    refuses(PatternError, lambda layout: current_mirror(layout, ratios=ratios))


@pytest.mark.parametrize("ratios, expected", [
    ("1:4",         (1, 4)),
    (" 1 : 2 : 2 ", (1, 2, 2)),
    ([2, 1],        (2, 1)),
    ([1] * len(LETTERS), (1,) * len(LETTERS)),
])
def test_ratios_read(ratios, expected):
    assert mirror_ratios(ratios) == expected


@pytest.mark.parametrize("width", [830, 845, 1005])
def test_ratio_set_with_no_placement_is_refused(width):
    # 1:1 needs half-width units, and these widths do not halve to a legal width
    message = refuses(PatternError, lambda layout: current_mirror(layout, width=width, ratios=(1, 1)))
    assert "1:1" in message and str(width) in message


@pytest.mark.parametrize("width", [830, 845])
def test_ratio_set_with_a_placement_ignores_the_halving_limit(width):
    layout = views.new_layout()
    cell, _ = current_mirror(layout, width=width, ratios=(1, 4))
    assert finger_widths(cell) == [width]


BAD_PATTERNS = [
    ("no reference",      "DBCCBD"),
    ("letter skipped",    "DACCAD"),
    ("dummy as output",   "DABBAD".replace("B", "E")),
    ("one device",        "DAAD"),
    ("off centre",        "DAABBBBD"),
    ("three rows",        "DABBAD/DBAABD/DABBAD"),
    ("dummy inside",      "ADBBDA"),
    ("dummy row",         "DDDD/ABBA"),
    ("rows unequal",      "DABAD/DBABD"),
    ("empty",             ""),
    ("lower case",        "dbbabbd"),
]


@pytest.mark.parametrize("label, text", BAD_PATTERNS, ids=[label for label, _ in BAD_PATTERNS])
def test_bad_pattern_is_refused(label, text):
    refuses(PatternError, lambda layout: current_mirror(layout, pattern=text))


@pytest.mark.parametrize("arguments", [
    dict(pattern="DBBABBD", ratios=(1, 2)),
    dict(pattern="DBBABBD", ratios=(2, 8)),
    dict(pattern="DBBABBD", rows=2),
    dict(pattern="DBBABBD", dummies=0),
    dict(pattern="DBBABBD", ratios="1:x"),
    dict(pattern=["DBBABBD"]),
])
def test_pattern_disagreeing_with_arguments_is_refused(arguments):
    refuses(PatternError, lambda layout: current_mirror(layout, **arguments))


@pytest.mark.parametrize("change", [dict(rows=0), dict(rows=3), dict(rows=1.0), dict(dummies=-1),
                                    dict(dummies=1.0)])
def test_bad_rows_or_dummies_are_refused(change):
    refuses(PatternError, lambda layout: current_mirror(layout, ratios=(1, 4), **change))


@pytest.mark.parametrize("change", [dict(width=415), dict(length=145), dict(width=422),
                                    dict(kind="nokit_nfet"), dict(width="1000")])
def test_bad_size_is_refused(change):
    size = dict(kind="nfet_01v8", width=1000, length=150, ratios=(1, 4))
    size.update(change)
    refuses(DeviceError, lambda layout: current_mirror(layout, **size))


def test_cell_of_the_same_name_is_refused():
    layout = views.new_layout()
    layout.create_cell("current_mirror_nfet_01v8_w1000_l150_DBBABBD")
    with pytest.raises(CellError):
        current_mirror(layout, ratios=(1, 4))
