# ----------------------------------------------------------------------
# backend.py    the core's back end against ideal TIAs
# ----------------------------------------------------------------------
"""Judges whether the quads and TIAs leave the core's IIP3 to the Gm stage.

    python3 backend.py run [--workers N]     the ideal-TIA and TIA-alone runs
    python3 backend.py source                the quads' source resistance
    python3 backend.py compression           single-tone and level runs
    python3 backend.py crossings             conv at ss_cold and ff_hot
    python3 backend.py table                 every table from the run folders

The real and ideal-TIA cores run the iip3 bench's deck through the floor
study's cases, each at the bench's setting with its own band. The TIA
alone runs under ideal IF currents that give the real core's output tone
at that corner, by the gain of the conv bench's deck. Run folders land in build/study/backend/ and
build/study/floor/ at the repository root.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import floor
import levers
from corners import CORNERS, SPECIFIED, CROSSINGS, header, kit_behaviour
from gm_fit import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "benches"))
import bands  # noqa: E402
import iip3_post  # noqa: E402

OUTPUT     = os.path.join(ROOT, "build", "study", "backend")
TOLERANCE  = 2.0      # dB, real core against the ideal-TIA core
PIN        = -25.0    # dBm per tone
PATH       = "if_i"


class BackendError(ValueError):
    """A set of levels, gains or readings that cannot be judged."""


def _finite(name, values):
    if any(not isinstance(value, (int, float)) or isinstance(value, bool)
           or not math.isfinite(value) for value in values):
        raise BackendError(f"the {name} hold a value that is not a finite number: {values!r}")

# ----------------------------------------------------------------------
# Cores with real and ideal TIAs
# ----------------------------------------------------------------------

def core_cases():
    """Every floor study case of the comparison, finest grid first."""
    names = set()
    for corner, setting in floor.IDEAL_PLAN:
        for tia in ("real", "ideal"):
            names.update(floor.band_cases(setting, corner, tia=tia).values())
    return sorted(names, key=lambda name: (floor.CASES[name].step, name))

def core_reading(corner, tia):
    """iip3_im3_dbm of the weaker path with its band, or None while a run is missing."""
    setting = dict(floor.IDEAL_PLAN)[corner]
    entry, missing = floor.band_entry(setting, corner, None, tia)
    if missing:
        return None
    return weaker([floor.banded(entry, "iip3_im3_dbm", path) for path in iip3_post.PATHS])

# ----------------------------------------------------------------------
# One TIA under ideal IF currents
# ----------------------------------------------------------------------

TIA_WINDOW = 100e-6
TIA_SETTLE = 20e-6
TIA_SAMPLE = 10e-9

@dataclass(frozen=True)
class TiaSetting:
    """A step cap (s) and reltol of the TIA alone, which has no LO."""

    step:    float
    reltol:  float

TIA_SETTING = TiaSetting(10e-9, 1e-5)

def tia_members(setting=TIA_SETTING):
    """The five readings of the TIA alone's band, as bands.READINGS names them."""
    step, reltol = setting.step, setting.reltol
    return {"own": TiaSetting(step, reltol), "step/3": TiaSetting(step / 3, reltol),
            "step/9": TiaSetting(step / 9, reltol), "reltol/3": TiaSetting(step, reltol / 3),
            "reltol/9": TiaSetting(step, reltol / 9)}

def _cells(names):
    parts = []
    for name in names:
        with open(os.path.join(floor.SCHEMATIC, f"{name}.spice"), encoding="utf-8") as stream:
            parts.append(stream.read())
    return "\n".join(parts)

TIA_BENCH = """\
vdd   vdd   0     {{vdd}}
iref  vdd   ibias 10u
xtia  inp   inn   outp  outn  ibias vdd 0  tia
i1    inn   inp   dc 0 {source1}
i2    inn   inp   dc 0 {source2}
"""

def tia_deck(corner, control, source1="ac 1", source2=""):
    return (f"* TIA alone\n{header(CORNERS[corner])}\n{_cells(('ota', 'tia'))}\n"
            + TIA_BENCH.format(source1=source1, source2=source2) + control + ".end\n")

def _ngspice(folder, name, text):
    with open(os.path.join(folder, name), "w", encoding="utf-8") as stream:
        stream.write(text)
    with open(os.path.join(folder, name.replace(".sp", ".log")), "w") as log:
        process = subprocess.Popen([floor.NGSPICE, "-b", name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=kit_behaviour(folder))
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"backend: {folder}/{name} failed, see its log")
    with open(os.path.join(folder, name.replace(".sp", ".log")), encoding="utf-8",
              errors="replace") as stream:
        return stream.read(), usage.ru_utime + usage.ru_stime

def transimpedance(corner, folder):
    """|Vout / Iin| (ohm) of the TIA alone at 100 kHz, differential."""
    control = (".control\nac lin 1 100k 100k\nlet z = mag(v(outp) - v(outn))\n"
               "print z\n.endc\n")
    text, _ = _ngspice(folder, "ac.sp", tia_deck(corner, control))
    found = re.search(r"^z\s*=\s*(\S+)", text, re.M)
    if not found:
        raise RuntimeError(f"backend: {folder}/ac.log prints no transimpedance")
    return float(found[1])

def conv_gain(corner):
    """The I path's gain (dB) of the conv bench's deck at one corner, or None."""
    log = os.path.join(levers.OUTPUT, f"conv_{corner}_bypass", "run.log")
    if not os.path.exists(log):
        return None
    with open(log, encoding="utf-8", errors="replace") as stream:
        gains = re.findall(r"^gain_db\s*=\s*(\S+)", stream.read(), re.M)
    if len(gains) != 2:
        raise RuntimeError(f"backend: {log} does not print the gain of both paths")
    return float(gains[0])

def tia_amplitude(corner, folder):
    """Peak current (A) of each tone that gives the real core's output tone,
    from the core's gain on the conv bench's deck."""
    gain = conv_gain(corner)
    if gain is None:
        return None
    return iip3_post.peak_volts(PIN) * 10 ** (gain / 20) / transimpedance(corner, folder)

def tia_run(job):
    corner, reading, setting = job
    folder = os.path.join(OUTPUT, f"tia_{corner}_{reading.replace('/', '')}")
    os.makedirs(folder, exist_ok=True)
    amplitude = tia_amplitude(corner, folder)
    if amplitude is None:
        print(f"backend: the conv run at {corner} is not finished", flush=True)
        return
    stop = TIA_SETTLE + TIA_WINDOW
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"option reltol={setting.reltol:g}\n"
               f"tran {TIA_SAMPLE:g} {stop:g} {TIA_SETTLE:g} {setting.step:.9g}\n"
               f"let {PATH} = v(outp) - v(outn)\nlinearize {PATH}\n"
               f"wrdata tia.dat {PATH}\n.endc\n")
    deck = tia_deck(corner, control, f"sin(0 {amplitude:.6g} 100k)", f"sin(0 {amplitude:.6g} 130k)")
    _, cpu = _ngspice(folder, "tia.sp", deck)
    with open(os.path.join(folder, "cpu.txt"), "w") as stream:
        stream.write(f"{cpu:.1f}\n")

def tia_reading(corner):
    """iip3_im3_dbm of the TIA alone with its band, or None while a run is missing.

    The IIP3 is the core's tone level less half the IM3 products in dBc, so
    it is the figure that the core would read if the TIA alone set it.
    """
    frequency_plan = iip3_post.plan(0.0, (100e3, 130e3))
    values = {}
    for reading in bands.READINGS:
        trace = os.path.join(OUTPUT, f"tia_{corner}_{reading.replace('/', '')}", "tia.dat")
        if not os.path.exists(trace):
            return None
        found = iip3_post.analyse(trace, PIN, frequency_plan, TIA_WINDOW, (PATH,))
        values[reading] = found[0].iip3_im3
    return bands.Banded(values["own"], bands.band(values))

# ----------------------------------------------------------------------
# Source resistance, loop gain and swing of the back end
# ----------------------------------------------------------------------

ROUT_BENCH = """\
vdd   vdd   0     {vdd}
iref  vdd   iref  10u
vcm   rf    0     0.9
xgm   rf    rf    out_p out_n iref vdd 0  gm_stage
iop   0     out_p dc 0 ac 0.5
ion   0     out_n dc 0 ac -0.5
.control
ac lin 1 100k 100k
let rout = mag(v(out_p) - v(out_n))
print rout
.endc
"""

# Held TIA inputs, one carrying a 1 mV tone, on the iip3 bench's largest gap
SOURCE_BENCH = """\
.param period=10n gap=160p edge=160p
.param ramp={edge/0.8}
.param on={period/4-gap}
vdd   vdd   0     {vdd}
iref  vdd   iref  10u
vcm   rf    0     0.9
vip   lo_ip 0  pulse(0 {vdd} {period/8-on/2-ramp/2}   {ramp} {ramp} {on-ramp} {period})
vqp   lo_qp 0  pulse(0 {vdd} {3*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vin   lo_in 0  pulse(0 {vdd} {5*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vqn   lo_qn 0  pulse(0 {vdd} {7*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
xbias iref  gm_ref i_ref q_ref vdd 0  mixer_bias
xgm   rf    rf    gm_p  gm_n  gm_ref vdd 0  gm_stage
xccp  gm_p  sw_p  sky130_fd_pr__cap_mim_m3_1  W=100  L=100
xccn  gm_n  sw_n  sky130_fd_pr__cap_mim_m3_1  W=100  L=100
xqi   sw_p  sw_n  lo_ip lo_in ip in 0  quad
xqq   sw_p  sw_n  lo_qp lo_qn qp qn 0  quad
vtp   ip    0     dc 0.5 sin(0.5 1m 100k)
vtn   in    0     dc 0.5 sin(0.5 -1m 100k)
vqp_s qp    0     0.5
vqn_s qn    0     0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
tran 1n 25u 0 0.1n
let source = i(vtp) - i(vtn)
linearize source
wrdata source.dat source
.endc
"""

def rout_run(corner):
    """Output resistance (ohm) of one side of the Gm stage alone at 100 kHz."""
    folder = os.path.join(OUTPUT, f"rout_{corner}")
    os.makedirs(folder, exist_ok=True)
    text, _ = _ngspice(folder, "rout.sp", f"* Gm stage output\n{header(CORNERS[corner])}\n"
                       f"{_cells(('gm_stage',))}\n{ROUT_BENCH}.end\n")
    found = re.search(r"^rout\s*=\s*(\S+)", text, re.M)
    if not found:
        raise RuntimeError(f"backend: {folder}/rout.log prints no output resistance")
    return float(found[1])

def source_run(corner):
    folder = os.path.join(OUTPUT, f"source_{corner}")
    os.makedirs(folder, exist_ok=True)
    _, cpu = _ngspice(folder, "source.sp", f"* TIA source resistance\n{header(CORNERS[corner])}\n"
                      f"{_cells(('bias', 'gm_stage', 'quad'))}\n{SOURCE_BENCH}.end\n")
    with open(os.path.join(folder, "cpu.txt"), "w") as stream:
        stream.write(f"{cpu:.1f}\n")

def source_resistance(corner):
    """Rs (ohm) that the quads present at one TIA input at 100 kHz, or None.

    The two held inputs carry +-1 mV, and the current that leaves one and
    enters the other is half the printed difference of their currents.
    """
    trace = os.path.join(OUTPUT, f"source_{corner}", "source.dat")
    if not os.path.exists(trace):
        return None
    time, traces = iip3_post.read_trace(trace, ("source",))
    step, count = iip3_post.window(time, 20e-6)
    index = iip3_post.bins((100e3,), step, count)[0]
    current = abs(np.fft.rfft(traces["source"][-count:])[index]) / count
    return 1e-3 / current

LOOP_BENCH = """\
vdd   vdd   0     {{vdd}}
iref  vdd   ibias 10u
xota  inp   inn   outp  outn  ibias vdd 0  ota
xrfp  outp  fbn   0     sky130_fd_pr__res_high_po_1p41  L=39.8
xrfn  outn  fbp   0     sky130_fd_pr__res_high_po_1p41  L=39.8
xcfp  outp  fbn   sky130_fd_pr__cap_mim_m3_1  W=136  L=136
xcfn  outn  fbp   sky130_fd_pr__cap_mim_m3_1  W=136  L=136
xcin  fbp   fbn   sky130_fd_pr__cap_mim_m3_1  W=70.5 L=70.5
rs    fbp   fbn   {across:.6g}
lp    fbp   inp   1e6
ln    fbn   inn   1e6
vsp   sp    0     dc 0 ac 0.5
vsn   sn    0     dc 0 ac -0.5
cp    sp    inp   1
cn    sn    inn   1
.control
ac dec 40 100 1e9
let loop = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac t_70k find loop_db at=70e3
meas ac t_100k find loop_db at=100e3
meas ac t_130k find loop_db at=130e3
meas ac t_160k find loop_db at=160e3
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg when loop_db=0 fall=1
.endc
"""

LOOP_FIGURES = ("t_70k", "t_100k", "t_130k", "t_160k", "unity", "phase")

def loop_run(corner, resistance):
    """The OTA's loop gain (dB) at 70 to 160 kHz, its unity frequency (Hz)
    and its phase there (deg), with the feedback network and Rs in place.

    The loop breaks at the OTA inputs behind 1 MH chokes, which keep the DC
    loop closed, and the source resistance sits across the inputs as 2 Rs.
    """
    folder = os.path.join(OUTPUT, f"loop_{corner}")
    os.makedirs(folder, exist_ok=True)
    text, _ = _ngspice(folder, "loop.sp", f"* OTA loop in place\n{header(CORNERS[corner])}\n"
                       f"{_cells(('ota',))}\n{LOOP_BENCH.format(across=2 * resistance)}.end\n")
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    missing = [name for name in LOOP_FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"backend: {folder}/loop.log lacks {' '.join(missing)}")
    return {name: float(found[name]) for name in LOOP_FIGURES}

SWING_DEVICES = {"mirror": ("xm6", "nfet_01v8"), "sink": ("xm8", "nfet_01v8"),
                 "source": ("xmq2", "pfet_01v8"), "level": ("xml1", "nfet_01v8")}

def swing_run(corner):
    """Operating point of the TIA alone: output and input common mode (V),
    supply current (A), and each output device's current (A) and
    saturation voltage (V)."""
    folder = os.path.join(OUTPUT, f"swing_{corner}")
    os.makedirs(folder, exist_ok=True)
    probes = {name: f"@m.xtia.xota.{device}.msky130_fd_pr__{kind}"
              for name, (device, kind) in SWING_DEVICES.items()}
    prints = "\n".join(f"print {probe}[id] {probe}[vdsat]" for probe in probes.values())
    control = f".control\nop\nprint v(outp) v(inp) i(vdd)\n{prints}\n.endc\n"
    text, _ = _ngspice(folder, "swing.sp", tia_deck(corner, control, "", ""))
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)", text, re.M))
    try:
        found = {"output": float(values["v(outp)"]), "input": float(values["v(inp)"]),
                 "supply": -float(values["i(vdd)"])}
        for name, probe in probes.items():
            found[f"{name}_current"] = abs(float(values[f"{probe}[id]"]))
            found[f"{name}_saturation"] = abs(float(values[f"{probe}[vdsat]"]))
    except KeyError as error:
        raise RuntimeError(f"backend: {folder}/swing.log lacks {error}") from None
    return found

# ----------------------------------------------------------------------
# Compression and IM3 slope
# ----------------------------------------------------------------------

LEVELS     = (-31, -28, -25, -22, -19, -16, -13, -10, -7, -4)
SLOPE      = (-31, -25, -19)
SINGLE_RF  = 100.2e6
SINGLE_IF  = 200e3

def single_deck(corner, pin):
    """The iip3 bench's core and gates with one tone at SINGLE_RF, 10 us window."""
    text = floor.stimulus(floor.Case("smooth", floor.FINE.step, floor.FINE.reltol, pin=pin))
    lines = []
    for line in text.splitlines():
        if line.startswith(("v2p ", "v2n ")):
            node = line.split()[1:3]
            line = f"{line.split()[0]} {node[0]} {node[1]} 0"
        line = line.replace("100.1e6", f"{SINGLE_RF:g}")
        lines.append(line)
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"option trtol=1000 reltol={floor.FINE.reltol:g}\n"
               f"tran 0.2n 15u 5u {floor.FINE.step:.9g}\n"
               "let if_i = v(if_i_p) - v(if_i_n)\nlinearize if_i\nwrdata single.dat if_i\n.endc\n")
    return (f"* single tone\n{header(CORNERS[corner])}\n{floor.cells(floor.CASES['real_smooth_100ps_1e-04'], OUTPUT)}\n"
            + "\n".join(lines) + "\n" + control + ".end\n")

def single_run(job):
    corner, pin = job
    folder = os.path.join(OUTPUT, f"single_{corner}_m{-pin}")
    os.makedirs(folder, exist_ok=True)
    _, cpu = _ngspice(folder, "single.sp", single_deck(corner, pin))
    with open(os.path.join(folder, "cpu.txt"), "w") as stream:
        stream.write(f"{cpu:.1f}\n")

def single_gain(corner, pin):
    """Gain (dB) of the I path at SINGLE_IF over the 10 us window, or None."""
    trace = os.path.join(OUTPUT, f"single_{corner}_m{-pin}", "single.dat")
    if not os.path.exists(trace):
        return None
    time, traces = iip3_post.read_trace(trace, ("if_i",))
    step, count = iip3_post.window(time, 10e-6)
    samples = traces["if_i"][-count:]
    index = iip3_post.bins((SINGLE_IF,), step, count)[0]
    amplitude = 2 * abs(np.fft.rfft(samples)[index]) / count
    return 20 * math.log10(amplitude / iip3_post.peak_volts(pin))

def compression_point(levels, gains):
    """Input level (dBm) where the gain (dB) falls 1 dB under that of the
    first level, by linear interpolation between levels, or None where it
    does not fall that far. Refuses fewer than two levels, levels out of
    rising order, unequal counts and values that are not finite numbers."""
    if len(levels) != len(gains) or len(levels) < 2:
        raise BackendError(f"{len(levels)} levels against {len(gains)} gains, two or more each")
    _finite("levels", levels)
    _finite("gains", gains)
    if any(second <= first for first, second in zip(levels, levels[1:])):
        raise BackendError(f"the levels {levels} do not rise")
    reference = gains[0]
    for (first, gain_first), (second, gain_second) in zip(zip(levels, gains),
                                                          zip(levels[1:], gains[1:])):
        if gain_second <= reference - 1:
            return first + (second - first) * (reference - 1 - gain_first) / (gain_second - gain_first)
    return None

def slope_case(corner, pin):
    return f"real_smooth_100ps_1e-04_{corner}_m{-pin}"

def _slope_cases():
    for corner in SPECIFIED:
        for pin in SLOPE:
            if pin != PIN:
                floor.CASES[slope_case(corner, pin)] = floor.Case(
                    "smooth", floor.FINE.step, floor.FINE.reltol, corner=corner, pin=float(pin))

_slope_cases()

def stronger_im3(readings):
    """The stronger IM3 product (dBc) of a run's path readings."""
    if not readings:
        raise BackendError("a run without path readings has no IM3 product")
    return max(each.im3_dbc for each in readings)

def weaker(readings):
    """The banded reading of lower value among a run's paths."""
    if not readings:
        raise BackendError("a run without path readings has no weaker path")
    return min(readings, key=lambda each: each.value)

def im3_slope(levels, im3):
    """Slope (dB of dBc per dB of input) of the line through the first and
    last level's IM3 products (dBc)."""
    if len(levels) != len(im3) or len(levels) < 2:
        raise BackendError(f"{len(levels)} levels against {len(im3)} IM3 readings, two or more each")
    _finite("levels", levels)
    _finite("IM3 readings", im3)
    if levels[-1] == levels[0]:
        raise BackendError(f"the levels {levels} span nothing")
    return (im3[-1] - im3[0]) / (levels[-1] - levels[0])

def slope_reading(corner, pin):
    """Stronger IM3 product in dBc over both paths at one level, or None."""
    name = (floor.band_cases(floor.FINE, corner)["own"] if pin == PIN
            else slope_case(corner, pin))
    found = floor.finished(name)
    return None if found is None else stronger_im3(found[0])

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def comparison_table():
    lines = ["| Corner | Real core (dBm) | Band | Ideal-TIA core (dBm) | Band | Real less ideal (dB) "
             "| Verdict within 2 dB | TIA alone (dBm) | Band |", "|" + "---|" * 9]
    for corner in SPECIFIED:
        real, ideal, alone = core_reading(corner, "real"), core_reading(corner, "ideal"), tia_reading(corner)
        cells = []
        for each in (real, ideal):
            cells += ["not run", ""] if each is None else [f"{each.value:+.2f}", f"{each.band:.2f}"]
        if real and ideal:
            cells += [f"{real.value - ideal.value:+.2f}", bands.compare(real, ideal, TOLERANCE).value]
        else:
            cells += ["", "not decided, runs missing"]
        cells += ["not run", ""] if alone is None else [f"{alone.value:+.2f}", f"{alone.band:.2f}"]
        lines.append(f"| `{corner}` | " + " | ".join(cells) + " |")
    return "\n".join(lines)

def _level_table(title, levels, reading, digits, summary):
    """A table of one reading per corner and level, and a summary column
    that summary(values) fills where no level is missing."""
    lines = ["| Corner | " + " | ".join(title.format(level=level) for level in levels)
             + f" | {summary.__doc__} |", "|" + "---|" * (len(levels) + 2)]
    for corner in SPECIFIED:
        found = [reading(corner, level) for level in levels]
        cells = ["not run" if each is None else f"{each:.{digits}f}" for each in found]
        last = "" if None in found else summary(found)
        lines.append(f"| `{corner}` | " + " | ".join(cells) + f" | {last} |")
    return "\n".join(lines)

def _compression_text(gains):
    """Input P1dB (dBm)"""
    point = compression_point(LEVELS, gains)
    return f"above {LEVELS[-1]}" if point is None else f"{point:.1f}"

def _slope_text(found):
    """Slope (dB per dB)"""
    return f"{im3_slope(SLOPE, found):.2f}"

def compression_table():
    return _level_table("{level} dBm", LEVELS, single_gain, 2, _compression_text)

def slope_table():
    return _level_table("IM3 at {level} dBm (dBc)", SLOPE, slope_reading, 1, _slope_text)

# Passive corners of res_high_po and cap_mim_m3_1 against nominal, from
# FM I/Q Passive Mixer Design Note, sections 2.1 and 2.2
RESISTOR = {"tt": 1.0, "ss_hot": 8.24 / 7.0, "ff_cold": 5.80 / 7.0, "ss_cold": 7.74 / 7.0}
CAPACITOR = {"tt": 1.0, "ss_hot": 1.115, "ff_cold": 0.892, "ss_cold": 1.115}
RF_OHM, CF_FARAD, CIN_FARAD, SENSE_OHM = 9.45e3, 37.1e-12, 10e-12, 50e3
GM1 = {"tt": 0.23e-3, "ss_hot": 0.21e-3, "ff_cold": 0.28e-3}
CC_FARAD = 4.05e-12
LOOP_KHZ = (70, 100, 130, 160)

def hand_loop(corner, source, frequency):
    """Loop gain (dB) by hand, A = gm1 / (2 pi f Cc) over the noise gain of
    Rf || Cf against Rs || 2 Cin."""
    omega = 2 * math.pi * frequency
    feedback = 1 / (1 / (RF_OHM * RESISTOR[corner]) + 1j * omega * CF_FARAD * CAPACITOR[corner])
    input_side = 1 / (1 / source + 2j * omega * CIN_FARAD * CAPACITOR[corner])
    gain = GM1[corner] / (omega * CC_FARAD)
    return 20 * math.log10(gain / abs(1 + feedback / input_side))

def source_table():
    lines = ["| Corner | Rout (kohm) | Rs by hand (kohm) | Rs run (kohm) | Noise gain, Rf / Rs | "
             + " | ".join(f"Loop {f} kHz, hand, run (dB)" for f in LOOP_KHZ)
             + " | Unity (MHz) | Phase margin (deg) |", "|" + "---|" * (7 + len(LOOP_KHZ))]
    for corner in SPECIFIED:
        rout = rout_run(corner)
        source = source_resistance(corner)
        if source is None:
            lines.append(f"| `{corner}` | {rout / 1e3:.1f} | {2 * rout / 1e3:.1f} | not run |"
                         + " |" * (3 + len(LOOP_KHZ)))
            continue
        loop = loop_run(corner, source)
        noise_gain = 1 + RF_OHM * RESISTOR[corner] / source
        cells = [f"{hand_loop(corner, 2 * rout, f * 1e3):.1f}, {loop[f't_{f}k']:.1f}" for f in LOOP_KHZ]
        lines.append(f"| `{corner}` | {rout / 1e3:.1f} | {2 * rout / 1e3:.1f} | {source / 1e3:.1f} | "
                     f"{noise_gain:.2f} | " + " | ".join(cells)
                     + f" | {loop['unity'] / 1e6:.2f} | {180 + loop['phase']:.0f} |")
    return "\n".join(lines)

def swing_table():
    lines = ["| Corner | VDD (V) | Output (V) | Input (V) | Lowest output, mirror or sink at saturation (V) "
             "| Highest output, source at saturation (V) | Mirror and sink current (uA) "
             "| Load at 160 kHz (kohm) | Current-limited swing (V) |", "|" + "---|" * 9]
    for corner in ("tt", "ss_hot", "ss_cold"):
        found = swing_run(corner)
        omega = 2 * math.pi * 160e3
        load = 1 / abs(1 / (RF_OHM * RESISTOR[corner]) + 1 / (SENSE_OHM * RESISTOR[corner])
                       + 1j * omega * CF_FARAD * CAPACITOR[corner])
        current = found["mirror_current"] + found["sink_current"]
        lowest = max(found["mirror_saturation"], found["sink_saturation"])
        highest = CORNERS[corner].vdd - found["source_saturation"]
        lines.append(f"| `{corner}` | {CORNERS[corner].vdd:.2f} | {found['output']:.3f} | "
                     f"{found['input']:.3f} | {lowest:.3f} | {highest:.3f} | {current * 1e6:.0f} | "
                     f"{load / 1e3:.2f} | {current * load:.2f} |")
    return "\n".join(lines)

def crossing_table():
    lines = ["| Corner | Gain I (dB) | Gain Q (dB) | I/Q imbalance (dB) | Q lead (deg) |",
             "|---|---|---|---|---|"]
    for corner in CROSSINGS:
        log = os.path.join(levers.OUTPUT, f"conv_{corner}_bypass", "run.log")
        if not os.path.exists(log):
            lines.append(f"| `{corner}` | not run | | | |")
            continue
        with open(log, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
        gains = re.findall(r"^gain_db\s*=\s*(\S+)", text, re.M)
        imbalance = re.search(r"^iq_imbalance_db\s*=\s*(\S+)", text, re.M)
        lead = re.search(r"^q_lead_deg\s*=\s*(\S+)", text, re.M)
        if len(gains) != 2 or not imbalance or not lead:
            raise RuntimeError(f"backend: {log} does not print the conv figures")
        lines.append(f"| `{corner}` | {float(gains[0]):.2f} | {float(gains[1]):.2f} | "
                     f"{float(imbalance[1]):.3f} | {float(lead[1]):.2f} |")
    return "\n".join(lines)

def main(argv=None):
    parser = argparse.ArgumentParser(description="the core's back end against ideal TIAs")
    parser.add_argument("command", choices=("run", "source", "compression", "crossings", "table"))
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args(argv)
    os.makedirs(OUTPUT, exist_ok=True)

    if arguments.command == "run":
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(floor.run, [name for name in core_cases() if floor.finished(name) is None]))
            list(pool.map(levers.run, [("conv", corner, "bypass") for corner in SPECIFIED
                                       if conv_gain(corner) is None]))
            list(pool.map(tia_run, [(corner, reading, setting) for corner in SPECIFIED
                                    for reading, setting in tia_members().items()]))
    elif arguments.command == "source":
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(source_run, SPECIFIED))
    elif arguments.command == "compression":
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(single_run, [(corner, level) for corner in SPECIFIED for level in LEVELS
                                       if single_gain(corner, level) is None]))
            list(pool.map(floor.run, [slope_case(corner, level) for corner in SPECIFIED
                                      for level in SLOPE if level != PIN
                                      and floor.finished(slope_case(corner, level)) is None]))
    elif arguments.command == "crossings":
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(levers.run, [("conv", corner, "bypass") for corner in CROSSINGS]))
    else:
        text = "\n\n".join([source_table(), swing_table(), comparison_table(), compression_table(),
                             slope_table(), crossing_table()])
        with open(os.path.join(OUTPUT, "backend.md"), "w", encoding="utf-8") as stream:
            stream.write(text + "\n")
        print(text)
    return 0

if __name__ == "__main__":
    sys.exit(main())
