# ----------------------------------------------------------------------
# primitives  matched devices and arrays for analog blocks
# ----------------------------------------------------------------------
from redpal.primitives.pair import diff_pair, placement  # noqa: F401
