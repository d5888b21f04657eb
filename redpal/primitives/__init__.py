# ----------------------------------------------------------------------
# primitives  matched devices and arrays for analog blocks
# ----------------------------------------------------------------------
from redpal.primitives.diff_pair import diff_pair  # noqa: F401
