# ----------------------------------------------------------------------
# views.py    pins, labels and GDS output
# ----------------------------------------------------------------------
"""Ports, pin shapes with labels on metal, and GDS output."""

import os
from dataclasses import dataclass

import klayout.db as db

from redpal import tech

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Port:
    net:    str
    metal:  str
    box:    db.Box

    def moved(self, dx, dy):
        return Port(self.net, self.metal, self.box.moved(dx, dy))


def add_pins(cell, ports):
    """Draw a pin box and a text label for every port, in this cell."""
    layout = cell.layout()
    for name, port in ports.items():
        if port.metal not in tech.PIN:
            raise ValueError(f"port '{name}' is on {port.metal}, which has no pin layer")
        pin = layout.layer(*tech.pin_layer(port.metal))
        label = layout.layer(*tech.label_layer(port.metal))
        cell.shapes(pin).insert(port.box)
        centre = port.box.center()
        cell.shapes(label).insert(db.Text(port.net, db.Trans(centre.x, centre.y)))


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_NM / 1000.0
    return layout


def write_gds(cell, path):
    """Write the cell and its hierarchy alone to a GDS file."""
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    cell.layout().write(path, options)
    return path
