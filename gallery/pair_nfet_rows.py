# ----------------------------------------------------------------------
# pair_nfet_rows.py   NMOS pair in two rows, ABBA over BAAB
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.primitives import diff_pair

layout = views.new_layout()
pair, ports = diff_pair(layout, "nfet_01v8", width=2000, length=500, pattern="DABBAD/DBAABD")
write(views.top_cell(layout, "pair_nfet_rows", pair, ports))
