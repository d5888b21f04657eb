# ----------------------------------------------------------------------
# redpal      SKY130 analog layout primitives on klayout.db
# ----------------------------------------------------------------------
"""SKY130 analog layout primitives drawn with klayout.db.

Sizes are integers in nm on the kit's 5 nm grid. Every generator takes a
layout first and returns (cell, ports), where ports maps names to Port.
"""

__version__ = "0.1.0"

from redpal.cells import CellError  # noqa: F401
from redpal.contacts import ContactError, via_stack  # noqa: F401
from redpal.devices import DeviceError, nfet_01v8, pfet_01v8  # noqa: F401
from redpal.guard_ring import RingError, draw_ring  # noqa: F401
from redpal.place import (  # noqa: F401
    Pattern,
    PatternError,
    Placement,
    check_common_centroid,
    common_centroid_grid,
    common_centroid_row,
    interdigitated_row,
)
from redpal.primitives import (  # noqa: F401
    ArrayError,
    ArrayPlacement,
    array_placement,
    current_mirror,
    diff_pair,
    placement,
    read_placement,
    unit_array,
    write_placement,
)
from redpal.tech import TechError  # noqa: F401
from redpal.views import Port, add_pins, block_ring, insert, new_layout, top_cell, write_gds  # noqa: F401
