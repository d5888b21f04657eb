# ----------------------------------------------------------------------
# scripts.py    load project scripts as modules for tests
# ----------------------------------------------------------------------
import importlib.util
import os
import re
import subprocess
import sys

import numpy as np

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = sys.executable


def load(name, path):
    """Import a script that is not part of a package, by its path."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate_waveforms(folder, deck):
    """The four quad-gate sources of a deck's text alone, 20 ns every 1 ps.

    Returns the time and the waves of lo_ip, lo_qp, lo_in and lo_qn.
    """
    params = re.findall(r"^\.param .*$", deck, re.M)
    sources = re.findall(r"^[bv](?:ip|qp|in|qn) .*$", deck, re.M)
    text = "\n".join(["* quad-gate sources alone", ".param vdd=1.8", *params, *sources,
                      ".control", "tran 1p 20n 0 1p",
                      "wrdata lo.dat v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn)", ".endc", ".end", ""])
    with open(os.path.join(str(folder), "lo.sp"), "w", encoding="utf-8") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "lo.sp"], capture_output=True, text=True,
                            cwd=str(folder), timeout=120)
    if result.returncode != 0:
        raise RuntimeError(result.stdout[-2000:])
    table = np.loadtxt(os.path.join(str(folder), "lo.dat"))
    return table[:, 0], [table[:, column] for column in (1, 3, 5, 7)]


def crossings(time, wave, level, rising):
    """Times (s) at which wave crosses level, rising or falling, interpolated."""
    above = wave >= level
    found = [index for index in np.nonzero(above[1:] != above[:-1])[0]
             if above[index + 1] == rising]
    return np.array([time[index] + (level - wave[index]) / (wave[index + 1] - wave[index])
                     * (time[index + 1] - time[index]) for index in found])
