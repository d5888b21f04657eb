# ----------------------------------------------------------------------
# tech.py     SKY130 layer map read from the kit
# ----------------------------------------------------------------------
"""Layer names of the kit mapped to GDS layer and datatype.

The map is read from the kit's KLayout layer properties at import, so a
drawing never carries a layer number of its own.
"""

import os
import re

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------


class TechError(RuntimeError):
    """The kit or one of its files cannot be found or read."""


# ----------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------

KIT = "sky130A"
TECH_FOLDER = os.path.join("libs.tech", "klayout", "tech")
LAYER_FILE = "sky130A.lyp"
DBU_NM = 1
GRID_NM = 5


def kit_root(environ=None):
    """Return the sky130A folder under PDK_ROOT.

    environ: the environment to read, default os.environ

    Raises TechError naming PDK_ROOT when it is unset or holds no sky130A.
    """
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    root = os.path.join(pdk_root, KIT)
    if not os.path.isdir(root):
        raise TechError(f"PDK_ROOT={pdk_root} holds no {KIT} folder")
    return root


def kit_file(*parts, environ=None):
    """Return the path of a file under the kit, from its path parts.

    Raises TechError naming the file when it is missing.
    """
    path = os.path.join(kit_root(environ), *parts)
    if not os.path.isfile(path):
        raise TechError(f"kit file missing: {path}")
    return path


# ----------------------------------------------------------------------
# Layer map
# ----------------------------------------------------------------------

_ENTRY = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")


def read_layers(path):
    """Parse a KLayout .lyp file into {"name.purpose": (layer, datatype)}.

    Raises TechError naming the file when it cannot be read, is not UTF-8
    text or holds no "name.purpose - L/D" entry.
    """
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise TechError(f"cannot read layer file {path}: {error}") from error
    except UnicodeDecodeError as error:
        raise TechError(f"layer file {path} is not UTF-8 text: {error}") from error
    layers = {}
    for name, purpose, layer, datatype in _ENTRY.findall(text):
        layers.setdefault(f"{name}.{purpose}", (int(layer), int(datatype)))
    if not layers:
        raise TechError(f"layer file {path} holds no 'name.purpose - L/D' entries")
    return layers


def load(environ=None):
    """Read the kit's layer map from sky130A.lyp under PDK_ROOT.

    Raises TechError naming the variable or file that is missing or bad.
    """
    return read_layers(kit_file(TECH_FOLDER, LAYER_FILE, environ=environ))


LAYERS = load()

# Short names used by the generators, each a drawing layer of the kit
DRAWN = {
    "nwell":  "nwell.drawing",
    "diff":   "diff.drawing",
    "tap":    "tap.drawing",
    "psdm":   "psdm.drawing",
    "nsdm":   "nsdm.drawing",
    "poly":   "poly.drawing",
    "licon":  "licon1.drawing",
    "npc":    "npc.drawing",
    "li1":    "li1.drawing",
    "mcon":   "mcon.drawing",
    "met1":   "met1.drawing",
    "via":    "via.drawing",
    "met2":   "met2.drawing",
    "via2":   "via2.drawing",
    "met3":   "met3.drawing",
    "via3":   "via3.drawing",
    "met4":   "met4.drawing",
    "prbnd":  "prBoundary.boundary",
}

# Pin and label purposes of the routing layers
PIN = {name: f"{name}.pin" for name in ("li1", "met1", "met2", "met3", "met4")}
LABEL = {name: f"{name}.label" for name in ("li1", "met1", "met2", "met3", "met4")}


def layer(name):
    """Return (layer, datatype) for a short name such as "met1" or a kit "name.purpose".

    Raises TechError for a name the kit's map does not hold.
    """
    key = DRAWN.get(name, name)
    if key not in LAYERS:
        raise TechError(f"unknown layer '{name}'; the kit's map has no {key}")
    return LAYERS[key]


def pin_layer(metal):
    """Return (layer, datatype) of a routing metal's pin purpose."""
    return layer(PIN[metal])


def label_layer(metal):
    """Return (layer, datatype) of a routing metal's label purpose."""
    return layer(LABEL[metal])
