# ----------------------------------------------------------------------
# array.py    unit cells on a fixed pitch inside a dummy ring
# ----------------------------------------------------------------------
"""Arrays of one unit cell on a fixed pitch, inside a ring of dummy units.

Equal cells in a rectangle of the grid are one klayout.db array instance.
Every position carries a text label on one chosen port of its unit, so
that connectivity extraction can trace each unit to the net it is wired
to. The array draws no wiring of its own.
"""

import hashlib
import json
import os

import klayout.db as db

from redpal import cells, place, tech
from redpal.views import Port

DUMMIES     = 1
FORMAT      = "redpal unit_array placement 1"


class ArrayError(ValueError):
    """A unit, pitch or placement record that unit_array refuses."""


# ----------------------------------------------------------------------
# Placement record
# ----------------------------------------------------------------------


class ArrayPlacement(place.Placement):
    """A unit array's placement, in the array cell's own coordinates.

    The pattern holds the whole grid, dummy ring included. Each unit's
    lower left corner is the lower left of its cell's bounding box.
    """

    def __init__(self, pattern, pitch_x, pitch_y, cell, unit, dummy, port, metal,
                 origin=(0, 0)):
        super().__init__(pattern, pitch_x, pitch_y, origin)
        rows = pattern.rows
        edge = rows[0] + rows[-1] + "".join(row[0] + row[-1] for row in rows)
        if set(edge) != {place.DUMMY}:
            raise place.PatternError(f"pattern '{pattern}' has units on its edge, "
                                     f"where an array's dummy ring stands")
        self.cell = cell
        self.unit = unit
        self.dummy = dummy
        self.port = port
        self.metal = metal

    def label(self, column, row):
        """The text labelled on the traced port of the unit at column and row."""
        return port_label(self.port, column, row)

    def letter(self, column, row):
        """The letter at column and row, counted from the lower left.

        Raises PatternError for a place outside the grid.
        """
        if not (0 <= column < self.pattern.columns and 0 <= row < self.pattern.row_count):
            raise place.PatternError(f"({column}, {row}) is outside the {self.pattern.columns} x "
                                     f"{self.pattern.row_count} grid of '{self.pattern}'")
        return self.pattern.rows[self.pattern.row_count - 1 - row][column]

    def as_dict(self):
        """The record as plain values, as write_placement stores it."""
        record = {
            "format":   FORMAT,
            "cell":     self.cell,
            "unit":     self.unit,
            "dummy":    self.dummy,
            "port":     self.port,
            "metal":    self.metal,
        }
        record.update(super().as_dict())
        return record


def port_label(port, column, row):
    """The name of a unit's port at column and row, as P_column_row."""
    return f"{port}_{column}_{row}"


def record_path(gds_path):
    """The record file beside a GDS file, with the same stem and .json."""
    return os.path.splitext(gds_path)[0] + ".json"


def write_placement(record, gds_path):
    """Write a unit array's record as JSON beside its GDS file.

    record: an ArrayPlacement, as array_placement() returns it
    gds_path: the GDS file that holds the array

    Returns the record's path. Raises ArrayError for any other record.
    """
    if not isinstance(record, ArrayPlacement):
        raise ArrayError(f"expected an ArrayPlacement, not {type(record).__name__}")
    path = record_path(gds_path)
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    fields = record.as_dict()
    units = fields.pop("units")
    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in fields.items()]
    lines += [' "units": [', ",\n".join(f"  {json.dumps(unit)}" for unit in units), " ]"]
    with open(path, "w", encoding="utf-8") as stream:
        stream.write("{\n" + "\n".join(lines) + "\n}\n")
    return path


_KEYS = {"format", "cell", "unit", "dummy", "port", "metal",
         "pattern", "pitch_x", "pitch_y", "origin", "units"}


def read_placement(path):
    """Read a record that write_placement wrote, and return its ArrayPlacement.

    path: the record's JSON file

    Raises ArrayError naming the file when it is missing, not JSON, of
    another format, short of a field or holding one more, or when its
    unit list differs from the one its pattern, pitches and origin give.
    """
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ArrayError(f"cannot read placement record {path}: {error}") from error
    try:
        data = json.loads(text)
    except ValueError as error:
        raise ArrayError(f"placement record {path} is not JSON: {error}") from error

    if not isinstance(data, dict):
        raise ArrayError(f"placement record {path} holds {type(data).__name__}, not an object")
    if data.get("format") != FORMAT:
        raise ArrayError(f"placement record {path} has format {data.get('format')!r}, not '{FORMAT}'")
    missing, extra = sorted(_KEYS - set(data)), sorted(set(data) - _KEYS)
    if missing or extra:
        raise ArrayError(f"placement record {path}: missing fields {missing}, unknown fields {extra}")
    for key in ("cell", "unit", "dummy", "port", "metal"):
        if not isinstance(data[key], str) or not data[key]:
            raise ArrayError(f"placement record {path}: {key} is {data[key]!r}, not a name")

    try:
        record = ArrayPlacement(place.Pattern.parse(data["pattern"]), data["pitch_x"],
                                data["pitch_y"], data["cell"], data["unit"], data["dummy"],
                                data["port"], data["metal"], origin=data["origin"])
    except place.PatternError as error:
        raise ArrayError(f"placement record {path}: {error}") from error
    if data["units"] != [list(unit) for unit in record.units()]:
        raise ArrayError(f"placement record {path}: the unit list disagrees with its "
                         f"pattern, pitches and origin")
    return record


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _check_unit(layout, given, role, label):
    """Return (cell, ports) of a unit or dummy, or raise before anything is drawn."""
    if not isinstance(given, (list, tuple)) or len(given) != 2:
        raise ArrayError(f"the {role} must be (cell, ports) as a generator returns them, got {given!r}")
    cell, ports = given
    if not isinstance(cell, db.Cell) or cell._destroyed() or cell.layout() is not layout:
        raise ArrayError(f"the {role} cell must be a klayout.db.Cell of the layout drawn into")
    if not isinstance(ports, dict) or not ports:
        raise ArrayError(f"the {role} {cell.name} has no ports, so no unit could be traced or wired")
    for name, port in ports.items():
        if not isinstance(port, Port):
            raise ArrayError(f"port '{name}' of the {role} {cell.name} is {port!r}, not a Port")
    if cell.bbox().empty():
        raise ArrayError(f"the {role} {cell.name} is empty")
    if label not in ports:
        raise ArrayError(f"the {role} {cell.name} has no port '{label}' to label; its ports are {sorted(ports)}")
    if ports[label].metal not in tech.LABEL:
        raise ArrayError(f"port '{label}' of the {role} {cell.name} is on {ports[label].metal}, "
                         f"which has no label layer")
    return cell, ports


def _check_pitch(pitch_x, pitch_y, cells_given):
    for name, value in (("pitch_x", pitch_x), ("pitch_y", pitch_y)):
        if not _is_int(value) or value <= 0:
            raise ArrayError(f"{name} must be a positive integer in nm, got {value!r}")
        if value % tech.GRID_NM:
            raise ArrayError(f"{name} {value} nm is off the {tech.GRID_NM} nm grid")
    for role, cell in cells_given:
        box = cell.bbox()
        if pitch_x < box.width() or pitch_y < box.height():
            raise ArrayError(
                f"pitch {pitch_x} x {pitch_y} nm is smaller than the {role} {cell.name}, "
                f"whose bounding box is {box.width()} x {box.height()} nm")


def _array_pattern(pattern, columns, rows):
    """Return the units' pattern, refusing one that columns or rows contradict."""
    for name, value in (("columns", columns), ("rows", rows)):
        if value is not None and (not _is_int(value) or value < 1):
            raise ArrayError(f"{name} must be a positive integer, got {value!r}")

    if pattern is None:
        if columns is None or rows is None:
            raise ArrayError("give a pattern, or both columns and rows")
        return place.Pattern(["A" * columns] * rows)

    pattern = place.as_pattern(pattern)
    for name, value, held in (("columns", columns, pattern.columns),
                              ("rows", rows, pattern.row_count)):
        if value is not None and value != held:
            raise place.PatternError(
                f"{name}={value} disagrees with pattern '{pattern}', which holds "
                f"{pattern.columns} columns of {pattern.row_count} rows; give one or the other")
    return pattern


# ----------------------------------------------------------------------
# Instance rectangles
# ----------------------------------------------------------------------


def _rectangles(grid):
    """Cover a grid of keys, bottom row first, with rectangles of equal keys.

    Runs of one key along a row are merged upwards with equal runs of the
    rows above. Returns [(key, column, row, columns, rows), ...].
    """
    found = []
    open_runs = {}
    for row, keys in enumerate(grid + [[]]):
        runs = []
        start = 0
        for column in range(1, len(keys) + 1):
            if column == len(keys) or keys[column] != keys[start]:
                runs.append((start, column - start, keys[start]))
                start = column
        still = {}
        for run in runs:
            still[run] = open_runs.pop(run, row)
        for (column, width, key), first in open_runs.items():
            found.append((key, column, first, width, row - first))
        open_runs = still
    return sorted(found, key=lambda entry: (entry[2], entry[1]))


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------


def unit_array(layout, unit, pitch_x, pitch_y, pattern=None, columns=None, rows=None,
               dummy=None, dummies=DUMMIES, label="g"):
    """An array of one unit cell on a fixed pitch, inside a full ring of dummy units.

    layout: the klayout.db.Layout to draw into
    unit: (cell, ports) of the unit, as a generator returns them
    pitch_x, pitch_y: unit pitch (nm), at least the unit's bounding box
    pattern: one letter per unit, a place.Pattern or its string such as
        "AB/BA", top row first, ring left out; D draws a dummy unit there
    columns, rows: the size without the ring, in place of a pattern, all A
    dummy: (cell, ports) of the dummy unit, default the unit itself
    dummies: width of the dummy ring in units, at least 1
    label: the port of the unit and the dummy that is labelled at every
        position, for connectivity extraction

    Units sit with their bounding box's lower left corner on the grid, and
    the lower left dummy sits at the origin. Columns and rows count from 0
    at the lower left, ring included.

    Ports: every port P of the unit or dummy at every column c and row r,
    named P_c_r with the net P_c_r. The labelled port carries a text of
    its name on its metal's label layer. Returns (cell, ports).
    array_placement() gives the record, and write_placement() stores it
    beside the GDS.

    Raises ArrayError for a unit or dummy that is not (cell, ports) of this
    layout, has no ports, is empty or lacks the labelled port on a metal
    with a label layer, for a dummy whose labelled port is on another metal
    than the unit's, for a pitch that is not a positive integer on the 5 nm
    grid or is smaller than the unit's or dummy's bounding box, for a size
    or ring width below 1, and for neither a pattern nor both columns and
    rows. Raises PatternError for an empty or malformed pattern and for
    columns or rows that disagree with it, and CellError for a taken cell
    name. Nothing is drawn when it raises.
    """
    unit_cell, unit_ports = _check_unit(layout, unit, "unit", label)
    if dummy is None:
        dummy_cell, dummy_ports = unit_cell, unit_ports
    else:
        dummy_cell, dummy_ports = _check_unit(layout, dummy, "dummy", label)
        if dummy_ports[label].metal != unit_ports[label].metal:
            raise ArrayError(f"port '{label}' is on {unit_ports[label].metal} in the unit but on "
                             f"{dummy_ports[label].metal} in the dummy; one label layer must trace both")
    _check_pitch(pitch_x, pitch_y, [("unit", unit_cell), ("dummy", dummy_cell)])
    if not _is_int(dummies) or dummies < 1:
        raise ArrayError(f"dummies must be a ring width of at least 1 unit, got {dummies!r}")
    grid = place.ringed(_array_pattern(pattern, columns, rows), dummies)

    key = f"{grid}|{pitch_x}|{pitch_y}|{dummy_cell.name}|{label}"
    digest = hashlib.sha1(key.encode()).hexdigest()[:10]
    inner = f"{grid.columns - 2 * dummies}x{grid.row_count - 2 * dummies}"
    name = f"unit_array_{unit_cell.name}_{inner}_{digest}"
    found = cells.cached(layout, name)
    if found is not None:
        return found

    record = ArrayPlacement(grid, pitch_x, pitch_y, name, unit_cell.name, dummy_cell.name,
                            label, unit_ports[label].metal)

    # Corners are read once, since a cell's bbox is recomputed after each edit
    chosen = {False: (unit_cell, unit_ports, unit_cell.bbox().p1),
              True:  (dummy_cell, dummy_ports, dummy_cell.bbox().p1)}

    def draw(cell):
        keys = [[letter == place.DUMMY for letter in row] for row in reversed(grid.rows)]
        if dummy_cell.cell_index() == unit_cell.cell_index():
            keys = [[False] * len(row) for row in keys]
        for is_dummy, column, row, width, height in _rectangles(keys):
            child, _, corner = chosen[is_dummy]
            at = db.Trans(db.Vector(column * pitch_x - corner.x, row * pitch_y - corner.y))
            if width == 1 and height == 1:
                cell.insert(db.CellInstArray(child.cell_index(), at))
            else:
                cell.insert(db.CellInstArray(child.cell_index(), at, db.Vector(pitch_x, 0),
                                             db.Vector(0, pitch_y), width, height))

        texts = cell.shapes(layout.layer(*tech.label_layer(record.metal)))
        ports = {}
        for letter, column, row, x, y in record.units():
            _, child_ports, corner = chosen[letter == place.DUMMY]
            dx, dy = x - corner.x, y - corner.y
            for port_name, port in child_ports.items():
                named = port_label(port_name, column, row)
                moved = port.box.moved(dx, dy)
                ports[named] = Port(named, port.metal, moved)
                if port_name == label:
                    centre = moved.center()
                    texts.insert(db.Text(named, db.Trans(centre.x, centre.y)))
        return ports, record

    return cells.create(layout, name, draw)


def array_placement(layout, cell):
    """The ArrayPlacement of an array that unit_array drew in this layout.

    Raises CellError for any other cell.
    """
    return cells.record(layout, cell, "unit_array")
