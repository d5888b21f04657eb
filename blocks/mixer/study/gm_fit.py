# ----------------------------------------------------------------------
# gm_fit.py     Gm stage polynomial fit and its IIP3
# ----------------------------------------------------------------------
"""Fit the Gm stage's differential output current to a1, a3 and a5.

The stage is run by ngspice with only its differential output forced, by
a 0 V source between out_p and out_n, so its CMFB loop stays closed
(DR-28). Its input capacitors become ideal level shifts on their bias
nodes and the bias resistors go, so that a DC sweep reaches the gates.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

from corners import CORNERS, header, kit_behaviour

HERE      = os.path.dirname(os.path.abspath(__file__))
ROOT      = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
SCHEMATIC = os.path.join(ROOT, "blocks", "mixer", "schematic", "gm_stage.spice")
NGSPICE   = os.environ.get("NGSPICE", "ngspice")

# Differential input swept to +-SPAN (V), fitted with odd terms to a7. A
# span of 0.3 V biased a3 near its null, while 0.2 and 0.1 V agreed.
SPAN      = 0.20
STEP      = 0.0025
IREF      = 10e-6

AUXILIARY = ("XMN3", "XMN4", "XMP3", "XMP4")

# Input capacitors to (gate, bias node, input) of the level shift that
# stands in for each in a DC fit, and the bias resistors that go with them
COUPLING = {
    "XCNP": ("gn_p", "vbn", "rf_p"), "XCNN": ("gn_n", "vbn", "rf_n"),
    "XCPP": ("gp_p", "vbp", "rf_p"), "XCPN": ("gp_n", "vbp", "rf_n"),
    "XCAP": ("an_p", "van", "rf_p"), "XCAN": ("an_n", "van", "rf_n"),
    "XCBP": ("ap_p", "vap", "rf_p"), "XCBN": ("ap_n", "vap", "rf_n"),
}
BIAS_RESISTORS = ("XRNP", "XRNN", "XRPP", "XRPN", "XRAP", "XRAN", "XRBP", "XRBN")
LIMITERS  = ("XMN5", "XMN6", "XMP5", "XMP6")

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"


class FitError(RuntimeError):
    """A fit run failed or printed something that cannot be read."""


@dataclass
class Point:
    """One design point: size overrides by instance, and the auxiliary state."""

    sizes:      dict = field(default_factory=dict)     # instance to {"W": um, "m": fingers}
    auxiliary:  str = "full"                           # "full", "half" or "none"
    drop:       tuple = ()                             # instances left out


# ----------------------------------------------------------------------
# Netlist variants
# ----------------------------------------------------------------------


def _set(line, key, value):
    pattern = rf"\b{key}=\S+"
    if not re.search(pattern, line):
        raise FitError(f"instance line has no {key}: {line}")
    return re.sub(pattern, f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}", line)


def variant(point, text=None, fit=True):
    """The Gm stage netlist of one design point, for a fit or a transient."""
    text = open(SCHEMATIC, encoding="utf-8").read() if text is None else text
    lines = []
    seen = set()
    for line in text.split("\n"):
        name = line.split()[0].upper() if line.strip() and not line.startswith(("*", ".")) else ""
        seen.add(name)
        if name in point.sizes:
            for key, value in point.sizes[name].items():
                line = _set(line, key, value)
        if name in AUXILIARY and point.auxiliary == "half":
            width = float(re.search(r"\bW=(\S+)", line)[1])
            line = _set(line, "W", round(width / 2, 3))
        if name in AUXILIARY + LIMITERS and point.auxiliary == "none" or name in point.drop:
            continue
        if fit and name in COUPLING:
            gate, bias, source = COUPLING[name]
            line = f"E{name[1:]}  {gate}  {bias}  {source}  vss  1"
        if fit and name in BIAS_RESISTORS:
            continue
        lines.append(line)

    unknown = sorted(set(point.sizes) - seen)
    if unknown:
        raise FitError(f"no instances {unknown} in {SCHEMATIC}")
    if point.auxiliary not in ("full", "half", "none"):
        raise FitError(f"auxiliary state must be full, half or none, not {point.auxiliary!r}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Fit deck
# ----------------------------------------------------------------------

PROBES = {
    "i_mn1":  f"@m.x1.xmn1.{NFET}[id]",
    "i_mn3":  f"@m.x1.xmn3.{NFET}[id]",
    "i_mp1":  f"@m.x1.xmp1.{PFET}[id]",
    "i_mp3":  f"@m.x1.xmp3.{PFET}[id]",
    "i_mp7":  f"@m.x1.xmp7.{PFET}[id]",
    "i_mn5":  f"@m.x1.xmn5.{NFET}[id]",
    "i_mp5":  f"@m.x1.xmp5.{PFET}[id]",
    "gm_mn1": f"@m.x1.xmn1.{NFET}[gm]",
    "gm_mp1": f"@m.x1.xmp1.{PFET}[gm]",
}
NODES = {
    "v_out":  "v(out_p)",
    "v_gn":   "v(x1.vbn)",
    "v_gp":   "v(x1.vbp)",
    "v_xn":   "v(x1.xn_p)",
    "v_xp":   "v(x1.xp_p)",
    "v_ln":   "v(x1.vln)",
    "v_lp":   "v(x1.vlp)",
    "v_an":   "v(x1.van)",
    "v_ap":   "v(x1.vap)",
    "v_cm":   "v(x1.vcm)",
}

DECK = """* Gm stage fit, differential input swept, differential output held at 0 V
.include models.spice
.include gm_stage.spice
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd   vdd   0  {{vdd}}
iref  vdd   iref  {iref}
vinp  rf_p  0  0
einn  rf_n  0  rf_p  0  -1
x1    rf_p  rf_n  out_p  out_n  iref  vdd  0  gm_stage
vsh   out_p out_n 0
.control
set num_threads=1
op
{prints}
print i(vdd)
print i(vsh)
dc vinp {low} {high} {step}
wrdata sweep.dat i(vsh)
.endc
.end
"""


def _deck(point):
    dropped = set(point.drop) | (set(AUXILIARY + LIMITERS) if point.auxiliary == "none" else set())
    probes = [probe for probe in PROBES.values() if probe.split(".")[2].upper() not in dropped]
    gone = {"v_xn": "XMN3", "v_xp": "XMP3", "v_an": "XMN3", "v_ap": "XMP3"}
    nodes = [probe for key, probe in NODES.items() if gone.get(key) not in dropped]
    prints = "\n".join(f"print {probe}" for probe in probes + nodes)
    return DECK.format(iref=IREF, prints=prints, low=-SPAN / 2, high=SPAN / 2 + STEP / 4, step=STEP / 2)


def _printed(text):
    values = {}
    for name, number in re.findall(r"^(\S+) = (\S+)$", text, re.M):
        values[name] = float(number)
    return values


def odd_fit(volts, amps):
    """Return (a1, a3, a5) of the odd part of amps(volts), volts symmetric about 0 (V, A)."""
    volts = np.asarray(volts, float)
    amps = np.asarray(amps, float)
    if len(volts) < 9 or not np.allclose(volts, -volts[::-1], atol=1e-9):
        raise FitError("the sweep is not symmetric about 0 V")
    odd = (amps - amps[::-1]) / 2
    keep = volts > 1e-9
    x, y = volts[keep], odd[keep] / volts[keep]
    basis = np.vstack([np.ones_like(x), x ** 2, x ** 4, x ** 6]).T
    a1, a3, a5, _ = np.linalg.lstsq(basis, y, rcond=None)[0]
    return a1, a3, a5


def iip3_dbm(a1, a3):
    """IIP3 of a1 and a3 in dBm, the tone's peak differential amplitude referred to 50 ohm."""
    if a3 == 0:
        return math.inf
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 50 * 1e-3))


def two_tone_dbm(a1, a3, a5, level_dbm):
    """The IIP3 a two-tone test at level_dbm per tone would read, from a1, a3, a5."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    im3 = abs(0.75 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5)
    return level_dbm + 10 * math.log10(abs(a1) * amplitude / im3)


# ----------------------------------------------------------------------
# Bias condition of the fit
# ----------------------------------------------------------------------

# The 0 V source between the outputs may carry at most this share of the
# branch current at zero input, with the CMFB closed (DR-28, DR-41)
FORCED_LIMIT = 0.01


class BiasError(FitError):
    """The fit does not sit at the stage's own bias."""


def forced_share(figures):
    """Current of the 0 V source between the outputs at zero input over the
    NMOS branch current of one side, main and auxiliary devices.

    Refuses figures that lack either current or hold one that is not a
    finite number, and a branch that carries no current.
    """
    names = ("i_short", "i_mn1")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"the fit has no {', '.join(missing)}")
    forced = figures["i_short"]
    branch = abs(figures["i_mn1"]) + abs(figures.get("i_mn5", 0.0))
    if not (math.isfinite(forced) and math.isfinite(branch)) or branch <= 0:
        raise FitError(f"the fit's currents cannot be read: {forced!r} forced, {branch!r} in the branch")
    return abs(forced) / branch


def check_bias(figures, limit=FORCED_LIMIT):
    """The forced share of forced_share; raises BiasError above limit."""
    share = forced_share(figures)
    if share > limit:
        raise BiasError(f"the 0 V source between the outputs carries {100 * share:.3g} % of the "
                        f"branch current at zero input, more than {100 * limit:g} %")
    return share


def run(point, corner, folder):
    """Fit one design point at one corner; returns a dict of figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "models.spice"), "w") as stream:
        stream.write(header(CORNERS[corner]))
    with open(os.path.join(folder, "gm_stage.spice"), "w") as stream:
        stream.write(variant(point))
    with open(os.path.join(folder, "fit.sp"), "w") as stream:
        stream.write(_deck(point))

    result = subprocess.run([NGSPICE, "-b", "fit.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env=kit_behaviour(folder))
    with open(os.path.join(folder, "fit.out"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        raise FitError(f"ngspice failed in {folder}; see fit.out")

    values = _printed(result.stdout)
    missing = [name for name in ("i(vdd)", "i(vsh)") if name not in values]
    if missing:
        raise FitError(f"ngspice printed no {', '.join(missing)} in {folder}; see fit.out")
    try:
        data = np.loadtxt(os.path.join(folder, "sweep.dat"))
    except (OSError, ValueError) as error:
        raise FitError(f"no sweep data in {folder}: {error}") from error
    a1, a3, a5 = odd_fit(2 * data[:, 0], -data[:, 1])

    figures = {"corner": corner, "a1": a1, "a3": a3, "a5": a5,
               "gm_ms": a1 * 1e3, "iip3_dbm": iip3_dbm(a1, a3),
               "tt25_dbm": two_tone_dbm(a1, a3, a5, -25), "tt37_dbm": two_tone_dbm(a1, a3, a5, -37),
               "idd_ua": -values["i(vdd)"] * 1e6, "i_short": values["i(vsh)"]}
    for key, probe in {**PROBES, **NODES}.items():
        if probe in values:
            figures[key] = values[probe]
    return figures
