# ----------------------------------------------------------------------
# corners.py    study corners and their model headers
# ----------------------------------------------------------------------
"""Corners of the mixer study and the kit model cards for each.

The three specification corners are those of the mixer's limits file.
The crossings that REDPAL Architecture section 2.1 runs outside CI are
the slow-cold and fast-hot points at low supply, and the passives against
the transistors, slow devices with low passives and fast ones with high.
"""

import os
import re
from dataclasses import dataclass

LIBRARY = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")


@dataclass(frozen=True)
class Corner:
    name:       str
    process:    str
    vdd:        float
    temp:       float
    passives:   str     # "nom", "low" or "high" for res and cap together


CORNERS = {
    "tt":           Corner("tt",           "tt", 1.80,  27, "nom"),
    "ss_hot":       Corner("ss_hot",       "ss", 1.62,  85, "high"),
    "ff_cold":      Corner("ff_cold",      "ff", 1.98, -40, "low"),
    "ss_cold":      Corner("ss_cold",      "ss", 1.62, -40, "high"),
    "ff_hot":       Corner("ff_hot",       "ff", 1.62,  85, "low"),
    "ss_hot_low":   Corner("ss_hot_low",   "ss", 1.62,  85, "low"),
    "ff_cold_high": Corner("ff_cold_high", "ff", 1.98, -40, "high"),
}

SPECIFIED = ("tt", "ss_hot", "ff_cold")
CROSSINGS = ("ss_cold", "ff_hot", "ss_hot_low", "ff_cold_high")


class CornerError(RuntimeError):
    """The kit's model library cannot be read for a corner."""


def _section(path, name):
    """The dot cards of one .lib section with whole paths, called sections written out."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise CornerError(f"cannot read model library {path}: {error}") from error
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if found is None:
        raise CornerError(f"model library {path} has no section {name}")

    folder = os.path.dirname(path)
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(os.path.join(folder, words[1]), words[2])
        elif line.startswith(".include "):
            yield f".include {os.path.join(folder, words[1])}"
        elif line.startswith("."):
            yield line


def header(corner, pdk_root=None):
    """Model cards, temperature and the vdd parameter of a corner.

    The kit pairs its res and cap corners with typical devices only, so the
    passive corner is swapped into the process section here, as signoff
    does for the locked corners.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    text = "\n".join(_section(os.path.join(pdk_root, LIBRARY), corner.process))
    if corner.passives != "nom":
        if "res_nom" not in text:
            raise CornerError(f"section {corner.process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}")
    return text + f"\n.temp {corner.temp}\n.param vdd={corner.vdd}\n"


def kit_behaviour(folder):
    """The environment of an ngspice run with the kit's own init line.

    The kit's spinit sets ngbehavior=hsa, as signoff does, and without it
    the ff models read differently.
    """
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as stream:
        stream.write("set ngbehavior=hsa\n")
    return {**os.environ, "SPICE_USERINIT_DIR": folder}
