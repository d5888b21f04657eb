# ----------------------------------------------------------------------
# pair_pfet.py   common-centroid PMOS pair in its n-well ring
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.primitives import diff_pair

layout = views.new_layout()
pair, ports = diff_pair(layout, "pfet_01v8", width=5000, length=1000, units=4, dummies=1)
write(views.top_cell(layout, "pair_pfet", pair, ports))
