# ----------------------------------------------------------------------
# pair_nfet.py   common-centroid NMOS pair inside a block ring
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.primitives import diff_pair

layout = views.new_layout()
pair, ports = diff_pair(layout, "nfet_01v8", width=2000, length=500, units=2, dummies=1)
write(views.top_cell(layout, "pair_nfet", pair, ports, ring="p"))
