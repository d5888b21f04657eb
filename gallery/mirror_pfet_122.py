# ----------------------------------------------------------------------
# mirror_pfet_122.py    PMOS current mirror 1:2:2 in two rows
# ----------------------------------------------------------------------
from common import write

from redpal import views
from redpal.primitives import current_mirror

# 1:2:2 fills two rows only as 2:4:4 units of half the width
layout = views.new_layout()
mirror, ports = current_mirror(layout, "pfet_01v8", width=4000, length=1000, ratios="1:2:2", rows=2)
write(views.top_cell(layout, "mirror_pfet_122", mirror, ports))
