# ----------------------------------------------------------------------
# common.py   gallery output folder and GDS writer
# ----------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from redpal import views  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "gds")


def write(top):
    path = os.path.join(OUTPUT, f"{top.name}.gds")
    views.write_gds(top, path)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return path
