# ----------------------------------------------------------------------
# pfet_min.py   pfet_01v8 W=420 nm, L=150 nm, 1 finger
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.devices import pfet_01v8

layout = views.new_layout()
device, ports = pfet_01v8(layout, width=420, length=150, fingers=1, dummies=0)
write(views.top_cell(layout, "pfet_min", device, ports))
