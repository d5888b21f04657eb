# ----------------------------------------------------------------------
# test_place.py   letter patterns, centroids and placement records
# ----------------------------------------------------------------------

import json
import os
import sys
from fractions import Fraction

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from redpal import place  # noqa: E402
from redpal.place import (  # noqa: E402
    DUMMY,
    Pattern,
    PatternError,
    Placement,
    centroid,
    check_common_centroid,
    common_centroid_grid,
    common_centroid_row,
    interdigitated_row,
)
from redpal.primitives.rows import place_units, row_pitch, unit_pattern, unit_pitch  # noqa: E402


def device_counts(pattern):
    return pattern.counts()


def exists_by_enumeration(counts, rows, columns):
    """Return True if some arrangement of the counts is common-centroid."""
    cells = [(2 * column - (columns - 1), 2 * row - (rows - 1))
             for row in range(rows) for column in range(columns)]
    left = dict(counts)
    sums = {letter: [0, 0] for letter in counts}

    def extend(index):
        if index == len(cells):
            return all(total == [0, 0] for total in sums.values())
        x, y = cells[index]
        for letter in left:
            if left[letter]:
                left[letter] -= 1
                sums[letter][0] += x
                sums[letter][1] += y
                if extend(index + 1):
                    return True
                left[letter] += 1
                sums[letter][0] -= x
                sums[letter][1] -= y
        return False

    return extend(0)


def partitions(total, most, parts):
    """Yield non-increasing count lists of `parts` or fewer parts."""
    if total == 0:
        yield []
        return
    if parts == 0:
        return
    for first in range(min(total, most), 0, -1):
        for rest in partitions(total - first, first, parts - 1):
            yield [first] + rest


# ----------------------------------------------------------------------
# Pattern parsing
# ----------------------------------------------------------------------


def test_pattern_fields():
    pattern = Pattern.parse("DABBAD/DBAABD")
    assert pattern.rows == ("DABBAD", "DBAABD")
    assert (pattern.columns, pattern.row_count) == (6, 2)
    assert pattern.letters() == ["A", "B"]
    assert pattern.counts() == {"A": 4, "B": 4}
    assert str(pattern) == "DABBAD/DBAABD"
    assert Pattern(list(pattern.rows)) == pattern


def test_positions_count_rows_from_bottom():
    pattern = Pattern(["AB", "BA"])
    assert pattern.positions("A") == [(1, 0), (0, 1)]
    assert pattern.positions("B") == [(0, 0), (1, 1)]
    assert pattern.positions("C") == []


@pytest.mark.parametrize("rows", [
    "",
    [],
    [""],
    ["AB", "A"],
    ["A-B"],
    ["ab"],
    ["A B"],
    None,
    ("AB", 3),
    ["DD", "DD"],
    "AB",
])
def test_garbled_pattern_raises(rows):
    with pytest.raises(PatternError):
        Pattern(rows)


@pytest.mark.parametrize("text", ["", "AB//BA", "AB/A", "ab", None, 12])
def test_garbled_text_raises(text):
    with pytest.raises(PatternError):
        Pattern.parse(text)


def test_bad_letter_raises():
    with pytest.raises(PatternError):
        Pattern(["AB"]).positions("ab")


# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------


def test_centroid_of_abba_is_exact():
    pattern = Pattern(["ABBA"])
    assert centroid(pattern, "A", 1000, 800) == (Fraction(2000), Fraction(400))
    assert centroid(pattern, "B", 1000, 800) == (Fraction(2000), Fraction(400))
    assert check_common_centroid(pattern, 1000, 800) == (2000, 400)


def test_centroid_of_two_row_pattern_is_exact():
    pattern = Pattern(["ABBA", "BAAB"])
    for letter in "AB":
        assert centroid(pattern, letter, 1010, 730) == (Fraction(2020), Fraction(730))
    assert check_common_centroid(pattern, 1010, 730) == (2020, 730)


def test_centroid_keeps_fractions():
    assert centroid(Pattern(["AAB"]), "A", 3, 1) == (Fraction(3), Fraction(1, 2))


def test_centroid_of_missing_letter_raises():
    with pytest.raises(PatternError):
        centroid(Pattern(["ABBA"]), "C", 100, 100)


def test_off_centre_pattern_rejected():
    with pytest.raises(PatternError, match="not common-centroid"):
        check_common_centroid(Pattern(["AABB"]), 100, 100)


@pytest.mark.parametrize("row, off, centred", [
    ("CAABBC", "A", "C"),
    ("CBBAAC", "B", "C"),
])
def test_off_centre_letters_named(row, off, centred):
    with pytest.raises(PatternError) as error:
        check_common_centroid(Pattern([row]), 100, 100)
    assert f"{off} at" in str(error.value)
    assert f"{centred} at" not in str(error.value)


def test_one_row_off_in_y_rejected():
    with pytest.raises(PatternError):
        check_common_centroid(Pattern(["AAAA", "BBBB"]), 100, 100)


def test_odd_pitch_half_integer_centre_rejected():
    # ABA has its centre at 1.5 pitches, which is a half nm at 101 nm
    with pytest.raises(PatternError, match="integer nm"):
        check_common_centroid(Pattern(["ABA"]), 101, 100)
    assert check_common_centroid(Pattern(["ABA"]), 102, 100) == (153, 50)


def test_odd_row_pitch_half_integer_centre_rejected():
    with pytest.raises(PatternError, match="integer nm"):
        check_common_centroid(Pattern(["ABBA"]), 100, 101)


@pytest.mark.parametrize("pitch_x, pitch_y", [
    (0, 100), (100, 0), (-100, 100), (100.0, 100), (True, 100), (None, 100), ("100", 100),
])
def test_bad_pitch_raises(pitch_x, pitch_y):
    with pytest.raises(PatternError):
        check_common_centroid(Pattern(["ABBA"]), pitch_x, pitch_y)


def test_least_pitch_accepted():
    assert check_common_centroid(Pattern(["ABBA"]), 1, 2) == (2, 1)


def test_check_needs_a_pattern():
    with pytest.raises(PatternError):
        check_common_centroid("ABBA", 100, 100)


# ----------------------------------------------------------------------
# Row generator
# ----------------------------------------------------------------------


def test_row_of_two_pairs():
    assert common_centroid_row({"A": 2, "B": 2}) == Pattern(["DABBAD"])


@pytest.mark.parametrize("counts", [
    {"A": 4, "B": 2},
    {"A": 2, "B": 4},
    {"A": 6, "B": 2, "C": 3},
    {"A": 3, "B": 6, "C": 2},
])
def test_unequal_counts_placed(counts):
    pattern = common_centroid_row(counts)
    assert device_counts(pattern) == counts
    check_common_centroid(pattern, 500, 500)


def test_count_order_does_not_change_pattern():
    assert common_centroid_row({"A": 2, "B": 4}) == common_centroid_row({"B": 4, "A": 2})
    assert common_centroid_row({"A": 4, "B": 2}) == common_centroid_row({"B": 2, "A": 4})


def test_three_odd_counts_placed_without_palindrome():
    pattern = common_centroid_row({"A": 3, "B": 3, "C": 1}, dummies=0)
    assert device_counts(pattern) == {"A": 3, "B": 3, "C": 1}
    assert check_common_centroid(pattern, 200, 200) == (700, 100)
    assert pattern.rows[0] != pattern.rows[0][::-1]


def test_row_is_deterministic():
    counts = {"A": 5, "B": 3, "C": 3, "E": 2}
    assert common_centroid_row(counts) == common_centroid_row(dict(reversed(list(counts.items()))))


@pytest.mark.parametrize("counts", [
    {"A": 1, "B": 1},
    {"A": 2, "B": 1, "C": 1},
    {"A": 3, "B": 1},
    {"A": 1, "B": 1, "C": 1},
    {"A": 5, "B": 1, "C": 1},
])
def test_count_without_centroid_raises(counts):
    with pytest.raises(PatternError, match="no common-centroid placement"):
        common_centroid_row(counts)


@pytest.mark.parametrize("total", range(1, 10))
def test_row_existence_matches_enumeration(total):
    # Every count list of up to four letters, set against plain enumeration
    for sizes in partitions(total, total, 4):
        counts = dict(zip("ABCE", sizes))
        try:
            pattern = common_centroid_row(counts, dummies=0)
        except PatternError:
            placed = False
        else:
            check_common_centroid(pattern, 2, 2)
            placed = True
        assert placed == exists_by_enumeration(counts, 1, total), counts


def test_many_triples_in_one_row():
    counts = {letter: 3 for letter in "ABCEFGHIJKLMNOPQRSTUV"}
    pattern = common_centroid_row(counts)
    assert device_counts(pattern) == counts
    check_common_centroid(pattern, 2, 2)


def test_search_limit_just_past(monkeypatch):
    # Without the construction, 63 units are searched and 65 are refused
    monkeypatch.setattr(place, "_odd_cores", lambda counts, rows, columns: None)
    pattern = common_centroid_row({"A": 21, "B": 21, "C": 21}, dummies=0)
    check_common_centroid(pattern, 2, 2)
    with pytest.raises(PatternError, match="too large to search"):
        common_centroid_row({"A": 21, "B": 21, "C": 23})


def test_search_step_limit_says_undecided(monkeypatch):
    monkeypatch.setattr(place, "_odd_cores", lambda counts, rows, columns: None)
    monkeypatch.setattr(place, "SEARCH_STEPS", 1)
    with pytest.raises(PatternError, match="without deciding"):
        common_centroid_row({"A": 3, "B": 3, "C": 1})


@pytest.mark.parametrize("counts", [
    {},
    None,
    [("A", 2)],
    {"A": 0, "B": 2},
    {"A": -2, "B": 2},
    {"A": 2.0, "B": 2},
    {"A": True, "B": 2},
    {"a": 2, "B": 2},
    {"AB": 2},
    {DUMMY: 2, "A": 2},
])
def test_bad_counts_raise(counts):
    with pytest.raises(PatternError):
        common_centroid_row(counts)


def test_dummy_limits():
    assert common_centroid_row({"A": 2, "B": 2}, dummies=0) == Pattern(["ABBA"])
    with pytest.raises(PatternError):
        common_centroid_row({"A": 2, "B": 2}, dummies=-1)


@pytest.mark.parametrize("rows, columns", [(1, 5), (1, 7), (1, 9), (3, 3)])
def test_search_alone_matches_enumeration(monkeypatch, rows, columns):
    monkeypatch.setattr(place, "_odd_cores", lambda counts, rows, columns: None)
    for sizes in partitions(rows * columns, rows * columns, 4):
        counts = dict(zip("ABCE", sizes))
        try:
            pattern = common_centroid_grid(counts, rows, dummies=0)
        except PatternError:
            placed = False
        else:
            check_common_centroid(pattern, 2, 2)
            placed = True
        assert placed == exists_by_enumeration(counts, rows, columns), counts


# ----------------------------------------------------------------------
# Grid generator
# ----------------------------------------------------------------------


def test_grid_with_dummy_ring():
    pattern = common_centroid_grid({"A": 4, "B": 4}, rows=2)
    assert (pattern.columns, pattern.row_count) == (6, 4)
    assert pattern.rows[0] == pattern.rows[-1] == DUMMY * 6
    assert all(row[0] == row[-1] == DUMMY for row in pattern.rows)
    assert device_counts(pattern) == {"A": 4, "B": 4}
    check_common_centroid(pattern, 400, 600)


@pytest.mark.parametrize("counts, rows", [
    ({"A": 8, "B": 4}, 2),
    ({"A": 4, "B": 8}, 2),
    ({"A": 6, "B": 3}, 3),
    ({"A": 3, "B": 6}, 3),
    ({"A": 3, "B": 3, "C": 3}, 3),
    ({"A": 5, "B": 5, "C": 5}, 3),
    ({"A": 1, "B": 7, "C": 7}, 3),
    ({"A": 3, "B": 3, "C": 3}, 9),
])
def test_grid_counts_placed(counts, rows):
    pattern = common_centroid_grid(counts, rows, dummies=2)
    assert device_counts(pattern) == counts
    assert pattern.row_count == rows + 4
    check_common_centroid(pattern, 300, 500)


@pytest.mark.parametrize("counts, rows", [
    ({"A": 3, "B": 3}, 2),
    ({"A": 1, "B": 1, "C": 7}, 3),
    ({"A": 2, "B": 2}, 3),
    ({"A": 3, "B": 3, "C": 3}, 4),
    ({"A": 1, "B": 1, "C": 1}, 3),
])
def test_grid_without_centroid_raises(counts, rows):
    with pytest.raises(PatternError):
        common_centroid_grid(counts, rows)


@pytest.mark.parametrize("sizes", [list(sizes) for sizes in partitions(9, 9, 4)])
def test_grid_existence_matches_enumeration(sizes):
    counts = dict(zip("ABCE", sizes))
    try:
        pattern = common_centroid_grid(counts, 3, dummies=0)
    except PatternError:
        placed = False
    else:
        check_common_centroid(pattern, 2, 2)
        placed = True
    assert placed == exists_by_enumeration(counts, 3, 3)


@pytest.mark.parametrize("rows", [0, -1, 1.0, None])
def test_bad_row_count_raises(rows):
    with pytest.raises(PatternError):
        common_centroid_grid({"A": 2, "B": 2}, rows)


# ----------------------------------------------------------------------
# Interdigitated row
# ----------------------------------------------------------------------


def test_interdigitated_row():
    assert interdigitated_row({"A": 2, "B": 2}) == Pattern(["DABABD"])
    assert device_counts(interdigitated_row({"A": 1, "B": 3}, dummies=0)) == {"A": 1, "B": 3}
    with pytest.raises(PatternError):
        interdigitated_row({"A": 0})


# ----------------------------------------------------------------------
# Placement record
# ----------------------------------------------------------------------


def test_placement_record_round_numbers():
    placement = Placement(Pattern(["DABBAD"]), 1500, 2000, origin=(100, -300))
    record = placement.as_dict()
    assert record["pattern"] == "DABBAD"
    assert (record["pitch_x"], record["pitch_y"], record["origin"]) == (1500, 2000, [100, -300])
    assert record["units"][1] == ["A", 1, 0, 1600, -300]
    assert all(isinstance(value, int) for unit in record["units"] for value in unit[1:])
    assert json.loads(json.dumps(record)) == record


def test_placement_units_count_rows_from_bottom():
    placement = Placement(Pattern(["AB", "BA"]), 10, 20)
    assert placement.units() == [
        ("B", 0, 0, 0, 0), ("A", 1, 0, 10, 0),
        ("A", 0, 1, 0, 20), ("B", 1, 1, 10, 20),
    ]


def test_placement_centre_adds_origin():
    placement = Placement(Pattern(["ABBA"]), 1000, 800, origin=(50, 70))
    assert placement.centre("A") == (Fraction(2050), Fraction(470))


@pytest.mark.parametrize("origin", [(0,), (0, 0.5), None, "00", (True, 0)])
def test_placement_bad_origin_raises(origin):
    with pytest.raises(PatternError):
        Placement(Pattern(["AB"]), 10, 10, origin=origin)


def test_placement_bad_pattern_raises():
    with pytest.raises(PatternError):
        Placement("ABBA", 10, 10)



# ----------------------------------------------------------------------
# Ratio sets, half-width units and two-row patterns
# ----------------------------------------------------------------------

# Pitches as drawn: units of 0.5 um gates, two rows of 2 um fingers with two buses each
PITCH_X = unit_pitch(500)
PITCH_Y = row_pitch(2000, 2)


@pytest.mark.parametrize("counts, row", [
    ({"A": 1, "B": 4},         "BBABB"),
    ({"A": 4, "B": 1},         "AABAA"),
    ({"A": 1, "B": 2},         "BAB"),
    ({"A": 2, "B": 1},         "ABA"),
    ({"A": 1, "B": 2, "C": 2}, "BCACB"),
    ({"A": 2, "B": 2},         "ABBA"),
])
def test_ratio_set_row_is_exact(counts, row):
    pattern = common_centroid_row(counts, dummies=0)
    assert pattern == Pattern([row])
    centre = check_common_centroid(pattern, PITCH_X, PITCH_X)
    assert all(centroid(pattern, letter, PITCH_X, PITCH_X) == centre for letter in counts)


@pytest.mark.parametrize("counts", [{"A": 1, "B": 1}, {"A": 1, "B": 3}, {"A": 1, "B": 1, "C": 2}])
def test_ratio_set_without_a_row_raises(counts):
    with pytest.raises(PatternError, match="no common-centroid placement"):
        common_centroid_row(counts)


@pytest.mark.parametrize("text", ["ABBA/BAAB", "AB/BA", "DABBAD/DBAABD", "BAAB/ABBA",
                                  "CBABC/BCACB", "ABAB/BABA", "AABB/BBAA", "ABBA/ABBA"])
def test_two_row_pattern_is_exact_at_drawn_pitches(text):
    pattern = Pattern.parse(text)
    centre = check_common_centroid(pattern, PITCH_X, PITCH_Y)
    assert centre == (pattern.columns * PITCH_X // 2, PITCH_Y)
    assert all(centroid(pattern, letter, PITCH_X, PITCH_Y) == centre for letter in pattern.letters())


@pytest.mark.parametrize("text", ["ABAB/ABAB", "AAAA/BBBB", "AABB/AABB"])
def test_two_row_pattern_off_centre_rejected(text):
    with pytest.raises(PatternError, match="not common-centroid"):
        check_common_centroid(Pattern.parse(text), PITCH_X, PITCH_Y)


# counts, rows, pattern, width of 2000 nm drawn
PLACED = [
    ({"A": 1, "B": 1},          1, "DABBAD",          1000),
    ({"A": 1, "B": 4},          1, "DBBABBD",         2000),
    ({"A": 4, "B": 1},          1, "DAABAAD",         2000),
    ({"A": 3, "B": 3},          1, "DABABABBABABAD",  1000),
    ({"A": 3, "B": 3, "C": 1},  1, None,              2000),
    ({"A": 1, "B": 1},          2, "DABD/DBAD",       1000),
    ({"A": 2, "B": 2},          2, "DABD/DBAD",       2000),
    ({"A": 4, "B": 4},          2, "DBAABD/DABBAD",   2000),
    ({"A": 3, "B": 3},          2, "DABABABD/DBABABAD", 1000),
    ({"A": 1, "B": 2, "C": 2},  2, "DCBABCD/DBCACBD", 1000),
]


@pytest.mark.parametrize("counts, rows, text, width", PLACED)
def test_place_units_halves_only_without_placement(counts, rows, text, width):
    swap = {"B": "C", "C": "B"} if "C" in counts else {"A": "B", "B": "A"}
    pattern, drawn = place_units(counts, rows, 1, 2000, swap)
    assert drawn == width
    if text is not None:
        assert str(pattern) == text
    scale = 2000 // width
    assert pattern.counts() == {letter: scale * units for letter, units in counts.items()}
    pitch_y = PITCH_X if rows == 1 else row_pitch(drawn, len(counts))
    check_common_centroid(pattern, PITCH_X, pitch_y)


@pytest.mark.parametrize("swap", [{"A": "B", "B": "A"}, {"B": "C", "C": "B"}])
def test_turned_rows_swap_letters(swap):
    counts = {"A": 4, "B": 4} if "A" in swap else {"A": 2, "B": 4, "C": 4}
    upper, lower = unit_pattern(counts, rows=2, dummies=0, swap=swap).rows
    assert upper == "".join(swap.get(letter, letter) for letter in reversed(lower))


def test_turned_rows_fall_back_to_the_grid():
    # B and C differ in count, so no turned pair of rows exists
    pattern = unit_pattern({"A": 2, "B": 2, "C": 4}, rows=2, dummies=0, swap={"B": "C", "C": "B"})
    assert pattern == common_centroid_grid({"A": 2, "B": 2, "C": 4}, 2, dummies=0)


@pytest.mark.parametrize("width, drawn", [(840, 420), (850, 425), (1000, 500)])
def test_halving_at_the_least_width(width, drawn):
    assert place_units({"A": 1, "B": 1}, 1, 1, width)[1] == drawn


@pytest.mark.parametrize("width", [830, 845, 1005])
def test_halving_below_the_least_width_raises(width):
    with pytest.raises(PatternError) as raised:
        place_units({"A": 1, "B": 1}, 1, 1, width)
    assert "1:1" in str(raised.value) and str(width) in str(raised.value)


@pytest.mark.parametrize("counts, rows, dummies", [
    ({},                 1, 1),
    (None,               1, 1),
    ([("A", 1)],         1, 1),
    ({"A": 0, "B": 1},   1, 1),
    ({"A": 1.5, "B": 2}, 1, 1),
    ({"A": True, "B": 2}, 1, 1),
    ({"A": 1, "B": 4},   0, 1),
    ({"A": 1, "B": 4},   3, 1),
    ({"A": 1, "B": 4},   1.0, 1),
    ({"A": 1, "B": 4},   None, 1),
    ({"A": 1, "B": 4},   1, -1),
    ({"A": 1, "B": 4},   2, 1.0),
])
def test_place_units_bad_input_raises(counts, rows, dummies):
    with pytest.raises(PatternError):
        place_units(counts, rows, dummies, 2000)
    with pytest.raises(PatternError):
        unit_pattern(counts, rows, dummies)
