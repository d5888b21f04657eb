# ----------------------------------------------------------------------
# pair_nfet_odd.py    NMOS pair of three units a side at half width
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.primitives import diff_pair

# Three units a side have no common centroid, so six of 1 um are drawn
layout = views.new_layout()
pair, ports = diff_pair(layout, "nfet_01v8", width=2000, length=500, units=3)
write(views.top_cell(layout, "pair_nfet_odd", pair, ports))
