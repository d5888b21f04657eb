# ----------------------------------------------------------------------
# nfet_stack.py  nfet_01v8 with every port stacked to met4
# ----------------------------------------------------------------------
import klayout.db as db
from common import write

from redpal import views
from redpal.contacts import via_stack
from redpal.devices import nfet_01v8

layout = views.new_layout()
device, ports = nfet_01v8(layout, width=1000, length=150, fingers=2)
top = layout.create_cell("nfet_stack")
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))

# The body stack sits near the ring's lower right corner, clear of the source stack
body = ports["b"].box
places = {
    "d": ports["d"].box.center(),
    "g": ports["g"].box.center(),
    "s": ports["s"].box.center(),
    "b": db.Point(body.right - 400, body.center().y),
}

pins = {}
for net, centre in places.items():
    pads = via_stack(top, (centre.x, centre.y), ports[net].metal, "met4")
    pins[net] = views.Port(net, "met4", pads["met4"])
views.add_pins(top, pins)
write(top)
