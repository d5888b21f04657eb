# ----------------------------------------------------------------------
# mirror_nfet_1to4.py   NMOS current mirror 1:4 in one row
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.primitives import current_mirror

layout = views.new_layout()
mirror, ports = current_mirror(layout, "nfet_01v8", width=2000, length=500, ratios=(1, 4))
write(views.top_cell(layout, "mirror_nfet_1to4", mirror, ports))
