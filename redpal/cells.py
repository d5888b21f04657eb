# ----------------------------------------------------------------------
# cells.py    cells drawn by the generators, per layout
# ----------------------------------------------------------------------
"""The cells each generator drew, with their ports, kept per layout.

A generator draws a cell once per layout and parameter set. A second
call returns the same cell and ports. A cell of the same name that the
library did not draw in that layout, for example one read from GDS, is
refused rather than trusted, since its ports cannot be known.
"""

import weakref
from dataclasses import dataclass


class CellError(ValueError):
    """A cell name that is taken in the layout by a cell redpal did not draw."""


@dataclass(frozen=True)
class Drawn:
    index:      int
    ports:      dict
    record:     object = None


# Weak keys, so a layout that is dropped takes its entries with it
_DRAWN = weakref.WeakKeyDictionary()


def cached(layout, name):
    """Return (cell, ports) of the cell drawn under name, or None if there is none.

    Raises CellError when the layout holds a cell of that name that this
    library did not draw in it.
    """
    cell = layout.cell(name)
    if cell is None:
        return None
    entry = _DRAWN.get(layout, {}).get(name)
    if entry is None or entry.index != cell.cell_index():
        raise CellError(
            f"the layout already holds a cell named '{name}' that redpal did not draw "
            f"in it (read from GDS, or made by other code); draw into a new layout, "
            f"or delete or rename that cell first")
    return cell, dict(entry.ports)


def create(layout, name, draw):
    """Draw a new cell named name with draw(cell), which returns (ports, record).

    Nothing stays in the layout when draw raises. Returns (cell, ports).
    """
    cell = layout.create_cell(name)
    try:
        ports, record = draw(cell)
    except Exception:
        layout.delete_cell(cell.cell_index())
        raise
    _DRAWN.setdefault(layout, {})[name] = Drawn(cell.cell_index(), dict(ports), record)
    return cell, dict(ports)


def record(layout, cell, generator):
    """Return the record that generator kept for a cell it drew in this layout.

    Raises CellError for a cell that generator did not draw there.
    """
    entry = _DRAWN.get(layout, {}).get(cell.name)
    if entry is None or entry.index != cell.cell_index() or entry.record is None:
        raise CellError(f"cell {cell.name} was not drawn by {generator} in this layout")
    return entry.record
