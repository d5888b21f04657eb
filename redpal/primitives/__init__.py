# ----------------------------------------------------------------------
# primitives  matched devices and arrays for analog blocks
# ----------------------------------------------------------------------
from redpal.primitives.mirror import current_mirror  # noqa: F401
from redpal.primitives.pair import diff_pair, placement  # noqa: F401
from redpal.primitives.array import (  # noqa: F401
    ArrayError,
    ArrayPlacement,
    array_placement,
    read_placement,
    unit_array,
    write_placement,
)
