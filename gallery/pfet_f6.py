# ----------------------------------------------------------------------
# pfet_f6.py    pfet_01v8 W=2000 nm, L=150 nm, 6 fingers, dummies
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.devices import pfet_01v8

layout = views.new_layout()
device, ports = pfet_01v8(layout, width=2000, length=150, fingers=6, dummies=1)
write(views.top_cell(layout, "pfet_f6", device, ports))
