# ----------------------------------------------------------------------
# nfet_f4.py    nfet_01v8 W=1000 nm, L=500 nm, 4 fingers, dummies
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.devices import nfet_01v8

layout = views.new_layout()
device, ports = nfet_01v8(layout, width=1000, length=500, fingers=4, dummies=1)
write(views.top_cell(layout, "nfet_f4", device, ports))
