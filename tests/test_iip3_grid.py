# ----------------------------------------------------------------------
# test_iip3_grid.py   the iip3 bench's time points against its grid
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib

import pytest

from scripts import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "study"))
import floor  # noqa: E402
from corners import CORNERS, header, kit_behaviour  # noqa: E402

DECK   = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")
CONFIG = os.path.join(ROOT, "signoff", "mixer.toml")


def row(name):
    with open(CONFIG, "rb") as handle:
        return next(each for each in tomllib.load(handle)["spec"] if each["name"] == name)


def short_bench(folder, reltol):
    """The bench deck at tt on a 0.1 ns grid at reltol, 1 us after 0.5 us,
    with the core's schematic and the kit's models."""
    with open(DECK, encoding="utf-8") as handle:
        text = handle.read()
    setting = (f"let grid_step = 0.1e-9\nlet tolerance = {reltol:g}\n"
               f"option trtol=1000 reltol={reltol:g}\ntran 0.2n 1.5u 0.5u 0.1n\n")
    text, count = re.subn(r"let grid_step = .*\nlet tolerance = .*\noption trtol=1000 .*\n"
                          r"tran .*\n", lambda match: setting, text)
    assert count == 1
    text = text.replace("< 104.99e-6", "< 1.49e-6")
    cells = floor.cells(floor.Case("smooth", 0.1e-9), str(folder))
    with open(os.path.join(str(folder), "short.sp"), "w", encoding="utf-8") as handle:
        handle.write(f"* short iip3 bench\n{header(CORNERS['tt'])}\n{cells}\n{text}")
    environ = kit_behaviour(str(folder))
    result = subprocess.run(["ngspice", "-b", "short.sp"], capture_output=True, text=True,
                            cwd=str(folder), env=environ, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    found = re.findall(r"^(points|extra_points)\s*=\s*(\S+)", result.stdout, re.M)
    return {name: float(value) for name, value in found}


@pytest.mark.parametrize("reltol, held", [(1e-4, True), (3e-6, False)], ids=["1e-4", "3e-6"])
def test_cut_grid_fails_the_row(tmp_path, reltol, held):
    # At reltol 3e-6 ngspice cuts steps on the 0.1 ns grid and the core
    # read 4.4 dB low over the whole window (DR-49)
    printed = short_bench(tmp_path, reltol)
    limits = row("iip3_grid")
    assert printed["points"] >= 10001
    assert (limits["min"] <= printed["extra_points"] <= limits["max"]) is held
