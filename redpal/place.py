# ----------------------------------------------------------------------
# place.py    letter patterns, common centroids and placement records
# ----------------------------------------------------------------------
"""Placement patterns written as grids of capital letters.

Each letter names one device and each character one unit. The letter D
marks a dummy unit. Rows are written top row first, while positions and
coordinates count rows from the bottom.
"""

import string
from fractions import Fraction

DUMMY = "D"
_LETTERS = frozenset(string.ascii_uppercase)

# Counts with no palindrome are built from zero-sum cores, and failing
# that are searched exactly. Beyond SEARCH_UNITS units, or after
# SEARCH_STEPS steps, the search stops and says so rather than claim
# that no placement exists.
SEARCH_UNITS = 64
SEARCH_STEPS = 200_000

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------


class PatternError(ValueError):
    """A malformed pattern, or a count with no common-centroid placement."""


# ----------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------


class Pattern:
    """A grid of unit letters, top row first."""

    def __init__(self, rows):
        if not isinstance(rows, (list, tuple)):
            raise PatternError(f"pattern {rows!r} must be a list of row strings, not {type(rows).__name__}")
        shown = _quote(rows)
        if not rows:
            raise PatternError("pattern [] has no rows")

        for index, row in enumerate(rows):
            if not isinstance(row, str):
                raise PatternError(f"pattern {shown}: row {index} is {type(row).__name__}, not a string")
            if not row:
                raise PatternError(f"pattern {shown}: row {index} is empty")
            stray = sorted(set(row) - _LETTERS)
            if stray:
                raise PatternError(f"pattern {shown}: row {index} '{row}' holds {stray}; only A to Z are allowed")

        widths = sorted({len(row) for row in rows})
        if len(widths) > 1:
            raise PatternError(f"pattern {shown}: rows differ in length {widths}")

        self.rows = tuple(rows)
        self.columns = widths[0]
        self.row_count = len(rows)
        if not self.letters():
            raise PatternError(f"pattern {shown} holds dummies only")

    @classmethod
    def parse(cls, text):
        """Read rows joined by "/", as in "DABBAD/DBAABD".

        Raises PatternError, quoting the text, for anything but a string of
        equal rows of A to Z that holds at least one device letter.
        """
        if not isinstance(text, str):
            raise PatternError(f"pattern text must be a string, not {type(text).__name__}")
        return cls(text.split("/"))

    def letters(self):
        """The device letters, dummies left out, in order."""
        return sorted(set("".join(self.rows)) - {DUMMY})

    def counts(self):
        """Units of each device letter."""
        text = "".join(self.rows)
        return {letter: text.count(letter) for letter in self.letters()}

    def positions(self, letter):
        """Return [(column, row from bottom), ...], bottom row first."""
        _check_letter(letter)
        found = []
        for row_from_bottom, row in enumerate(reversed(self.rows)):
            found.extend((column, row_from_bottom)
                         for column, unit in enumerate(row) if unit == letter)
        return found

    def __str__(self):
        return "/".join(self.rows)

    def __repr__(self):
        return f"Pattern.parse('{self}')"

    def __eq__(self, other):
        return isinstance(other, Pattern) and self.rows == other.rows

    def __hash__(self):
        return hash(self.rows)


# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------


def centroid(pattern, letter, pitch_x, pitch_y):
    """Return the exact centre (x, y) of the letter's unit centres as Fractions of nm.

    pattern: a Pattern
    letter: the device letter
    pitch_x, pitch_y: unit pitches (nm), positive integers

    Raises PatternError for a bad pattern, letter or pitch, and for a
    letter that does not occur in the pattern.
    """
    _check_pattern(pattern)
    _check_pitches(pitch_x, pitch_y)
    places = pattern.positions(letter)
    if not places:
        raise PatternError(f"letter {letter} does not occur in pattern '{pattern}'")

    units = len(places)
    x = sum(Fraction(2 * column + 1, 2) for column, _ in places) * pitch_x / units
    y = sum(Fraction(2 * row + 1, 2) for _, row in places) * pitch_y / units
    return x, y


def _grid_centre(pattern, pitch_x, pitch_y):
    """Return the exact centre of the whole grid, dummies included."""
    _check_pattern(pattern)
    _check_pitches(pitch_x, pitch_y)
    return (Fraction(pattern.columns * pitch_x, 2),
            Fraction(pattern.row_count * pitch_y, 2))


def check_common_centroid(pattern, pitch_x, pitch_y):
    """Return the pattern centre (x, y) in integer nm, or raise PatternError.

    pattern: a Pattern
    pitch_x, pitch_y: unit pitches (nm), positive integers

    Every device letter's centroid must equal the centre exactly, and the
    centre must fall on an integer nm. The error quotes the pattern and
    each letter that is off centre.
    """
    centre = _grid_centre(pattern, pitch_x, pitch_y)
    if any(value.denominator != 1 for value in centre):
        raise PatternError(
            f"pattern '{pattern}' at pitch {pitch_x} x {pitch_y} nm has its centre at "
            f"({_nm(centre[0])}, {_nm(centre[1])}) nm, off the integer nm grid")

    off = []
    for letter in pattern.letters():
        x, y = centroid(pattern, letter, pitch_x, pitch_y)
        if (x, y) != centre:
            off.append(f"{letter} at ({_nm(x)}, {_nm(y)})")
    if off:
        raise PatternError(
            f"pattern '{pattern}' is not common-centroid about "
            f"({centre[0]}, {centre[1]}) nm: " + ", ".join(off))
    return int(centre[0]), int(centre[1])


# ----------------------------------------------------------------------
# Pattern generators
# ----------------------------------------------------------------------


def common_centroid_row(counts, dummies=1):
    """Return one common-centroid row with `dummies` dummies at each end.

    counts: device letter to units, such as {"A": 4, "B": 4}
    dummies: dummy units at each end

    Raises PatternError for a bad count and for counts with no placement
    in one row, such as two odd counts.
    """
    counts = check_counts(counts)
    check_whole(dummies, "dummies", least=0)

    units = _centred_sequence(counts, 1, sum(counts.values()))
    pad = DUMMY * dummies
    return Pattern([pad + units + pad])


def common_centroid_grid(counts, rows, dummies=1):
    """Return a common-centroid grid of `rows` rows inside a dummy ring.

    counts: device letter to units
    rows: rows of device units, which they must fill evenly
    dummies: width of the dummy ring in units

    Raises PatternError for a bad count, counts that do not fill the rows,
    counts with no placement, and a search too large to decide.
    """
    counts = check_counts(counts)
    check_whole(rows, "rows", least=1)
    check_whole(dummies, "dummies", least=0)

    total = sum(counts.values())
    if total % rows:
        raise PatternError(f"{total} units do not fill {rows} rows evenly")
    columns = total // rows

    units = _centred_sequence(counts, rows, columns)
    return ringed(Pattern([units[start:start + columns] for start in range(0, total, columns)]),
                  dummies)


def ringed(pattern, dummies):
    """Return the pattern inside a ring of dummy units `dummies` wide.

    Raises PatternError for a bad pattern or ring width.
    """
    _check_pattern(pattern)
    check_whole(dummies, "dummies", least=0)
    pad = DUMMY * dummies
    ring = [DUMMY * (pattern.columns + 2 * dummies)] * dummies
    return Pattern(ring + [pad + row + pad for row in pattern.rows] + ring)


def as_pattern(value):
    """Return a Pattern given as itself or as its string, such as "DABBAD/DBAABD".

    Raises PatternError for anything else and for a malformed string.
    """
    if isinstance(value, str):
        return Pattern.parse(value)
    if not isinstance(value, Pattern):
        raise PatternError(f"pattern must be a Pattern or its string, got {value!r}")
    return value


def interdigitated_row(counts, dummies=1):
    """Return the units spread evenly along one row, with no centroid promise.

    counts: device letter to units
    dummies: dummy units at each end

    Raises PatternError for a bad count.
    """
    counts = check_counts(counts)
    check_whole(dummies, "dummies", least=0)

    pad = DUMMY * dummies
    return Pattern([pad + _spread(counts) + pad])


def _spread(counts):
    """Interleave letters so that each is spread evenly along the sequence."""
    slots = []
    for letter, units in counts.items():
        slots.extend((Fraction(2 * index + 1, 2 * units), letter) for index in range(units))
    return "".join(letter for _, letter in sorted(slots))


def _centred_sequence(counts, rows, columns):
    """Return the device units in raster order, top row first.

    A palindrome in raster order is a grid symmetric about its centre
    point, so it serves one row and many rows alike.
    """
    total = rows * columns
    odd = sorted(letter for letter, units in counts.items() if units % 2)
    single = [letter for letter in odd if counts[letter] == 1]
    shape = f"{rows} x {columns}" if rows > 1 else f"a row of {columns}"

    if len(odd) <= 1:
        half = _spread({letter: units // 2 for letter, units in counts.items() if units > 1})
        return half + "".join(odd) + half[::-1]

    # An odd count has a half-unit centre along an even side
    if rows % 2 == 0 or columns % 2 == 0:
        raise PatternError(
            f"counts {_show(counts)} have no common-centroid placement in {shape}: "
            f"{', '.join(odd)} have odd counts and cannot centre on an even side")
    if len(single) > 1:
        raise PatternError(
            f"counts {_show(counts)} have no common-centroid placement in {shape}: "
            f"the single units {', '.join(single)} would all need the centre cell")

    sequence = _odd_cores(counts, rows, columns)
    if sequence is not None:
        return sequence
    if total > SEARCH_UNITS:
        raise PatternError(
            f"counts {_show(counts)} in {shape} are too large to search: {total} units "
            f"with {len(odd)} odd counts have no palindrome and no constructed "
            f"placement, and the search stops at {SEARCH_UNITS} units")
    sequence = _search(counts, rows, columns)
    if sequence is None:
        raise PatternError(
            f"counts {_show(counts)} have no common-centroid placement in {shape}; "
            f"the exact search tried every arrangement")
    return sequence


# ----------------------------------------------------------------------
# Odd-count cores
# ----------------------------------------------------------------------


def _odd_cores(counts, rows, columns):
    """Place three or more odd counts by construction, or return None.

    One odd letter takes the centre cell, and each other odd letter takes
    a zero-sum triple of cells. The triples come in mirrored pairs where
    possible, and otherwise only their union is symmetric. What is left
    is symmetric about the centre and is dealt out in mirrored pairs,
    outermost first. None means only that the construction found
    nothing, not that no placement exists.
    """
    half = [(2 * column - (columns - 1), 2 * row - (rows - 1))
            for row in range(rows) for column in range(columns)][rows * columns // 2 + 1:]
    half.sort(key=lambda cell: (cell[0] ** 2 + cell[1] ** 2, cell[1], cell[0]))
    odd = sorted((letter for letter, units in counts.items() if units % 2),
                 key=lambda letter: (counts[letter] != 1, -counts[letter], letter))
    centre_letter, paired = odd[0], sorted(odd[1:])

    triples = _zero_sum_triples(half, len(paired) // 2)
    if triples is not None:
        triples = [core for triple in triples
                   for core in (triple, tuple((-x, -y) for x, y in triple))]
    else:
        triples = _symmetric_triples(half, len(paired))
    if triples is None:
        return None

    placed = {(0, 0): centre_letter}
    left = dict(counts)
    left[centre_letter] -= 1
    used = set()
    for letter, triple in zip(paired, triples):
        for cell in triple:
            placed[cell] = letter
            used.add(_class(cell))
        left[letter] -= 3

    outer = [cell for cell in reversed(half) if cell not in used]
    order = _spread({letter: units // 2 for letter, units in left.items() if units})
    for cell, letter in zip(outer, order):
        placed[cell] = letter
        placed[(-cell[0], -cell[1])] = letter

    return "".join(placed[(2 * column - (columns - 1), 2 * row - (rows - 1))]
                   for row in range(rows) for column in range(columns))


def _class(cell):
    """Return the member of the cell's mirror pair that lies in the upper half."""
    mirror = (-cell[0], -cell[1])
    return cell if (cell[1], cell[0]) > (mirror[1], mirror[0]) else mirror


def _zero_sum_triples(half, wanted, limit=SEARCH_STEPS):
    """Return `wanted` triples of cells, each summing to zero, or None.

    No two cells of any triple or of its mirror share a mirror pair.
    Pairs are taken from the outermost in, and each triple starts at its
    outermost pair, so a pair passed over stays free for good. At most
    the slack of pairs may be passed over.
    """
    half = half[::-1]
    place = {cell: index for index, cell in enumerate(half)}
    slack = len(half) - 3 * wanted
    used = set()
    found = []
    steps = [0]

    def extend(index, skipped):
        if len(found) == wanted:
            return True
        while index < len(half) and half[index] in used:
            index += 1
        if index == len(half):
            return False
        steps[0] += 1
        if steps[0] > limit:
            return False

        first = half[index]
        used.add(first)
        for second in reversed(half[index + 1:]):
            if second in used:
                continue
            for sign in (1, -1):
                total = (first[0] + sign * second[0], first[1] + sign * second[1])
                if total == (0, 0):
                    continue
                third = _class(total)
                if third in used or place.get(third, -1) <= index or place[third] >= place[second]:
                    continue
                used.update((second, third))
                found.append((first, (sign * second[0], sign * second[1]), (-total[0], -total[1])))
                if extend(index + 1, skipped):
                    return True
                found.pop()
                used.difference_update((second, third))
        used.discard(first)

        return skipped < slack and extend(index + 1, skipped + 1)

    return found if slack >= 0 and extend(0, 0) else None


def _symmetric_triples(half, wanted, limit=SEARCH_STEPS):
    """Return `wanted` zero-sum triples whose union is symmetric, or None.

    Unlike the mirrored triples, a triple need not have its mirror among
    the others. Mirror pairs are taken from the outermost in. A pair is
    either passed over whole, or each of its free cells starts a triple
    whose other two cells lie further in.
    """
    half = half[::-1]
    place = {}
    for index, cell in enumerate(half):
        place[cell] = index
        place[(-cell[0], -cell[1])] = index
    spare = len(half) - 3 * wanted // 2
    used = set()
    found = []
    steps = [0]

    def inner(index):
        for cell in half[index + 1:]:
            for member in (cell, (-cell[0], -cell[1])):
                if member not in used:
                    yield member

    def start(firsts, index, skipped):
        if not firsts:
            return extend(index + 1, skipped)
        first = firsts[0]
        if len(found) == wanted:
            return False
        steps[0] += 1
        if steps[0] > limit:
            return False

        used.add(first)
        for second in list(inner(index)):
            third = (-first[0] - second[0], -first[1] - second[1])
            if third in used or third == second or place.get(third, -1) <= index:
                continue
            if (place[third], third) >= (place[second], second):
                continue
            used.update((second, third))
            found.append((first, second, third))
            if start(firsts[1:], index, skipped):
                return True
            found.pop()
            used.difference_update((second, third))
        used.discard(first)
        return False

    def extend(index, skipped):
        if index == len(half):
            return len(found) == wanted
        cell = half[index]
        free = [member for member in (cell, (-cell[0], -cell[1])) if member not in used]
        if not free:
            return extend(index + 1, skipped)
        if len(free) == 2 and len(found) == wanted:
            return extend(index + 1, skipped + 1)
        if start(free, index, skipped):
            return True
        return len(free) == 2 and skipped < spare and extend(index + 1, skipped + 1)

    if wanted % 2 or spare < 0:
        return None
    return found if extend(0, 0) else None


# ----------------------------------------------------------------------
# Exact search
# ----------------------------------------------------------------------


class _GiveUp(Exception):
    pass


def _search(counts, rows, columns):
    """Return an exact common-centroid raster sequence, or None if none exists.

    Coordinates are doubled and centred so every target sum is 0. Cells
    are filled from the outside in, each followed by its mirror through
    the centre. A mirror cell first tries the letter of its partner, and
    any other cell first tries the letter furthest behind its share.
    A branch is cut when a letter's remaining sum lies outside what its
    remaining units can still reach, or when two last units need the
    same cell. Failed states are remembered without letter names, since
    letters in the same state are alike.
    """
    grid = [(2 * column - (columns - 1), 2 * row - (rows - 1))
            for row in range(rows) for column in range(columns)]
    order = []
    for cell in sorted(grid, key=lambda cell: (-(cell[0] ** 2 + cell[1] ** 2), -cell[1], -cell[0])):
        mirror = (-cell[0], -cell[1])
        if cell not in order:
            order.append(cell)
            if mirror not in order:
                order.append(mirror)
    total = len(order)
    cells = set(grid)

    reach = []
    for start in range(total + 1):
        reach.append((_reach([x for x, _ in order[start:]]),
                      _reach([y for _, y in order[start:]])))

    letters = sorted(counts)
    state = {letter: [counts[letter], 0, 0] for letter in letters}
    placed = {}
    failed = set()
    steps = [0]

    def feasible(start):
        reach_x, reach_y = reach[start]
        last = set()
        for left, sum_x, sum_y in state.values():
            if not left:
                if sum_x or sum_y:
                    return False
                continue
            low_x, high_x = reach_x[left]
            low_y, high_y = reach_y[left]
            if not (low_x <= -sum_x <= high_x and low_y <= -sum_y <= high_y):
                return False
            if left == 1:
                cell = (-sum_x, -sum_y)
                if cell in last or cell in placed or cell not in cells:
                    return False
                last.add(cell)
        return True

    def preference(start):
        partner = placed.get((-order[start][0], -order[start][1]))
        behind = sorted(letters, key=lambda letter: (-Fraction(state[letter][0], counts[letter]), letter))
        if partner is None:
            return behind
        return [partner] + [letter for letter in behind if letter != partner]

    def extend(start):
        if start == total:
            return True
        key = (start, tuple(sorted(tuple(entry) for entry in state.values())))
        if key in failed:
            return False
        steps[0] += 1
        if steps[0] > SEARCH_STEPS:
            raise _GiveUp

        x, y = order[start]
        for letter in preference(start):
            entry = state[letter]
            if not entry[0]:
                continue
            entry[0] -= 1
            entry[1] += x
            entry[2] += y
            placed[(x, y)] = letter
            if feasible(start + 1) and extend(start + 1):
                return True
            del placed[(x, y)]
            entry[0] += 1
            entry[1] -= x
            entry[2] -= y

        failed.add(key)
        return False

    try:
        found = extend(0)
    except _GiveUp:
        raise PatternError(
            f"counts {_show(counts)} in {rows} x {columns}: the search stopped after "
            f"{SEARCH_STEPS} steps without deciding whether a placement exists") from None
    return "".join(placed[cell] for cell in grid) if found else None


def _reach(values):
    """Return [(least, greatest) sum of k values for k = 0, 1, ...]."""
    ordered = sorted(values)
    reach = [(0, 0)]
    for k in range(1, len(ordered) + 1):
        reach.append((sum(ordered[:k]), sum(ordered[-k:])))
    return reach


# ----------------------------------------------------------------------
# Placement record
# ----------------------------------------------------------------------


class Placement:
    """A pattern laid out at fixed pitches from an origin in nm."""

    def __init__(self, pattern, pitch_x, pitch_y, origin=(0, 0)):
        _check_pattern(pattern)
        _check_pitches(pitch_x, pitch_y)
        if (not isinstance(origin, (list, tuple)) or len(origin) != 2
                or not all(_is_int(value) for value in origin)):
            raise PatternError(f"origin must be a pair of integer nm, not {origin!r}")
        self.pattern = pattern
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.origin = (origin[0], origin[1])

    def units(self):
        """Return [(letter, column, row, x, y), ...] at unit lower-left corners."""
        x0, y0 = self.origin
        found = []
        for row, text in enumerate(reversed(self.pattern.rows)):
            for column, letter in enumerate(text):
                found.append((letter, column, row,
                              x0 + column * self.pitch_x, y0 + row * self.pitch_y))
        return found

    def centre(self, letter):
        """The exact centroid of a letter's units in nm, origin included."""
        x, y = centroid(self.pattern, letter, self.pitch_x, self.pitch_y)
        return x + self.origin[0], y + self.origin[1]

    def as_dict(self):
        """The record as plain values, for a report."""
        return {
            "pattern": str(self.pattern),
            "pitch_x": self.pitch_x,
            "pitch_y": self.pitch_y,
            "origin":  list(self.origin),
            "units":   [list(unit) for unit in self.units()],
        }


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_whole(value, name, least):
    """Refuse a value that is not an integer of at least `least`, naming it."""
    if not _is_int(value) or value < least:
        raise PatternError(f"{name} must be an integer of at least {least}, not {value!r}")


def _check_pitches(pitch_x, pitch_y):
    for name, value in (("pitch_x", pitch_x), ("pitch_y", pitch_y)):
        check_whole(value, name, least=1)


def _check_pattern(pattern):
    if not isinstance(pattern, Pattern):
        raise PatternError(f"expected a Pattern, not {type(pattern).__name__}")


def _check_letter(letter):
    if not isinstance(letter, str) or len(letter) != 1 or letter not in _LETTERS:
        raise PatternError(f"a unit letter is one of A to Z, not {letter!r}")


def check_counts(counts):
    """Return the counts in letter order, or raise PatternError on a bad entry."""
    if not isinstance(counts, dict) or not counts:
        raise PatternError(f"counts must be a non-empty dict of letter to units, not {counts!r}")
    for letter, units in counts.items():
        _check_letter(letter)
        if letter == DUMMY:
            raise PatternError(f"{DUMMY} is the dummy letter and cannot name a device")
        check_whole(units, f"count of {letter}", least=1)
    return {letter: counts[letter] for letter in sorted(counts)}


def _quote(rows):
    """A pattern's rows as they would be written, for error messages."""
    return "'" + "/".join(str(row) for row in rows) + "'"


def _show(counts):
    return ", ".join(f"{letter}={units}" for letter, units in counts.items())


def _nm(value):
    return str(value) if value.denominator == 1 else f"{float(value):g}"
