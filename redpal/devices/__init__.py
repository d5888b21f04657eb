# ----------------------------------------------------------------------
# devices     kit devices drawn from klayout.db
# ----------------------------------------------------------------------
from redpal.devices.mos import DeviceError, nfet_01v8, pfet_01v8  # noqa: F401
