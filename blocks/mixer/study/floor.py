# ----------------------------------------------------------------------
# floor.py      IIP3 bench floor against its cost
# ----------------------------------------------------------------------
"""Runs the iip3 bench of mixer_core with one setting changed at a time.

    python3 floor.py run [CASE ...]     simulate the named cases, or all
    python3 floor.py table              read every finished case

Each case runs the bench deck's stimulus and core with its own quad-gate
sources, tolerance, step and TIA. The ideal TIA is a study netlist and
never a signed-off cell. Run folders land in build/study/floor/CASE/ at
the repository root, with the deck, the log, the trace and the CPU time.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from corners import CORNERS, header
from gm_fit import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "benches"))
import iip3_post  # noqa: E402

OUTPUT    = os.path.join(ROOT, "build", "study", "floor")
BENCH     = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")
SCHEMATIC = os.path.join(ROOT, "blocks", "mixer", "schematic")
CELLS     = ("bias", "gm_stage", "quad", "ota", "tia", "mixer_core")
NGSPICE   = os.environ.get("NGSPICE", "ngspice")

SETTLE_S  = 5e-6
STOP_S    = 105e-6

# ----------------------------------------------------------------------
# Quad-gate sources
# ----------------------------------------------------------------------

# The bench's trapezoids, each edge a breakpoint pair
PULSE_LO = """\
.param ramp={edge/0.8}
vip   lo_ip 0  pulse(0 {vdd} {period/8-on/2-ramp/2}   {ramp} {ramp} {on-ramp} {period})
vqp   lo_qp 0  pulse(0 {vdd} {3*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vin   lo_in 0  pulse(0 {vdd} {5*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vqn   lo_qn 0  pulse(0 {vdd} {7*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
"""

# Ideal study OTA, gain 1e5 with its outputs centred on 0.5 V
IDEAL_OTA = """\
.subckt ota inp inn outp outn ibias vdd vss
vcm   cm    vss  0.5
eop   outp  cm   inp  inn  5e4
eon   outn  cm   inn  inp  5e4
rib   ibias vss  50k
.ends ota
"""

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One run of the bench with its settings.

    lo is "pulse" (breakpoints, step capped at step) or "smooth" (no
    breakpoints, trtol 1000, so every step is step). reltol None keeps
    ngspice's default of 1e-3.
    """

    lo:      str
    step:    float           # s, cap or fixed grid
    reltol:  float = None
    bypass:  bool = False
    tia:     str = "real"
    corner:  str = "tt"
    pin:     float = -25.0   # dBm per tone
    fault:   str = None      # a patch of tests/faults applied to the schematic

def _cases():
    found = {"real_pulse_default": Case("pulse", 0.3e-9)}
    for tia in ("real", "ideal"):
        for reltol in (1e-4, 3e-5, 1e-5, 3e-6):
            found[f"{tia}_pulse_{reltol:.0e}"] = Case("pulse", 0.3e-9, reltol, tia=tia)
        for reltol in (1e-4, 3e-5, 1e-5, 3e-6):
            found[f"{tia}_smooth_100ps_{reltol:.0e}"] = Case("smooth", 0.1e-9, reltol, tia=tia)
        found[f"{tia}_smooth_33ps_1e-04"] = Case("smooth", 1e-9 / 30, 1e-4, tia=tia)
        found[f"{tia}_smooth_11ps_1e-04"] = Case("smooth", 1e-9 / 90, 1e-4, tia=tia)
    for reltol in (1e-4, 3e-5, 1e-5, 3e-6):
        found[f"real_pulse_{reltol:.0e}_bypass"] = Case("pulse", 0.3e-9, reltol, bypass=True)
    found["real_smooth_100ps_default"] = Case("smooth", 0.1e-9)

    for corner in ("ss_hot", "ff_cold"):
        found[f"real_pulse_default_{corner}"] = Case("pulse", 0.3e-9, corner=corner)
        found[f"real_pulse_3e-06_{corner}"] = Case("pulse", 0.3e-9, 3e-6, corner=corner)
        for name, step in (("250ps", 0.25e-9), ("33ps", 1e-9 / 30)):
            found[f"real_smooth_{name}_1e-04_{corner}"] = Case("smooth", step, 1e-4, corner=corner)

    found["real_smooth_33ps_1e-04_half"] = Case("smooth", 1e-9 / 30, 1e-4, fault="aux_half_width")

    # one level 3 dB lower on each corner's bench grid
    found["real_smooth_33ps_1e-04_tt_m28"] = Case("smooth", 1e-9 / 30, 1e-4, pin=-28.0)
    for corner in ("ss_hot", "ff_cold"):
        found[f"real_smooth_250ps_1e-04_{corner}_m28"] = Case("smooth", 0.25e-9, 1e-4,
                                                               corner=corner, pin=-28.0)
    return found


CASES = _cases()

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def output_step(step, lo="smooth"):
    """The trace's sample (s): 0.25 ns for a pulse case, whose step is only
    capped, and else the least multiple of the grid step at or above 0.2 ns."""
    if lo == "pulse":
        return 0.25e-9
    count = 1
    while count * step < 0.2e-9 * (1 - 1e-9):
        count += 1
    return count * step

def stimulus(case):
    """The bench deck up to its control block, at the case's level.

    A pulse case has the bench's B-source gates replaced by trapezoids of
    the same 50 % crossings and 10 to 90 % time.
    """
    with open(BENCH, encoding="utf-8") as stream:
        text = stream.read().split(".control")[0]
    lines = []
    for line in text.splitlines():
        if line.startswith(".param pin="):
            line = f".param pin={case.pin:g}"
        if case.lo == "pulse" and (re.match(r"^b(ip|qp|in|qn)\s", line)
                                   or line.startswith(".param tau=")):
            continue
        if case.lo == "pulse" and line.startswith("xcore "):
            lines.append(PULSE_LO)
        lines.append(line)
    text = "\n".join(lines)
    if "xcore " not in text or (case.lo == "smooth" and "bip " not in text):
        raise RuntimeError(f"{BENCH} has not the xcore line and B-source gates this study needs")
    return text

def control(case):
    options = []
    if case.reltol is not None:
        options.append(f"option reltol={case.reltol:g}")
    if case.bypass:
        options.append("option bypass=1")
    if case.lo == "smooth":
        options.append("option trtol=1000")
    sample = output_step(case.step, case.lo)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *options,
             f"tran {sample:.6g} {STOP_S:g} {SETTLE_S:g} {case.step:.9g}",
             f"if time[length(time) - 1] < {STOP_S * (1 - 1e-4):g}",
             "  echo floor: the transient stopped early", "  quit 1", "end",
             "let points = length(time)", "print points",
             "let if_i = v(if_i_p) - v(if_i_n)", "let if_q = v(if_q_p) - v(if_q_n)",
             "linearize if_i if_q", "wrdata iip3.dat if_i if_q", ".endc", ".end", ""]
    return "\n".join(lines)

def cells(case, folder):
    """The core's subcircuits, with the case's TIA and its fault applied in folder."""
    schematic = SCHEMATIC
    if case.fault:
        copy = os.path.join(folder, "project")
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(SCHEMATIC, os.path.join(copy, "blocks", "mixer", "schematic"))
        patch = os.path.join(ROOT, "tests", "faults", f"{case.fault}.patch")
        subprocess.run(["patch", "-s", "-p1", "-d", copy, "-i", patch], check=True)
        schematic = os.path.join(copy, "blocks", "mixer", "schematic")
    parts = []
    for name in CELLS:
        if name == "ota" and case.tia == "ideal":
            parts.append(IDEAL_OTA)
            continue
        with open(os.path.join(schematic, f"{name}.spice"), encoding="utf-8") as stream:
            parts.append(stream.read())
    return "\n".join(parts)

def deck(case, folder):
    return (f"* floor study case, {case}\n{header(CORNERS[case.corner])}\n{cells(case, folder)}\n"
            f"{stimulus(case)}\n{control(case)}")

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def kit_behaviour(folder):
    """The environment of an ngspice run with the kit's own init line.

    The kit's spinit sets ngbehavior=hsa, as signoff does, and without it
    the ff models read differently.
    """
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as stream:
        stream.write("set ngbehavior=hsa\n")
    return {**os.environ, "SPICE_USERINIT_DIR": folder}

def run(name):
    case = CASES[name]
    folder = os.path.join(OUTPUT, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "iip3.sp"), "w", encoding="utf-8") as stream:
        stream.write(deck(case, folder))
    for stale in ("cpu.txt", "iip3.dat"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    # wait4 gives this run's own CPU time while other workers run beside it
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen([NGSPICE, "-b", "iip3.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=kit_behaviour(folder))
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        print(f"floor: {name} failed with exit {code}, see {folder}/run.log", flush=True)
        return
    with open(os.path.join(folder, "cpu.txt"), "w") as stream:
        stream.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    print(f"floor: {name} done in {usage.ru_utime + usage.ru_stime:.0f} CPU s", flush=True)

def finished(name):
    """Readings of a finished case per path, its CPU s and points, or None."""
    folder = os.path.join(OUTPUT, name)
    if not os.path.exists(os.path.join(folder, "cpu.txt")):
        return None
    case = CASES[name]
    bench = iip3_post.read_deck(BENCH)
    frequency_plan = iip3_post.plan(bench.lo, bench.tones)
    readings = iip3_post.analyse(os.path.join(folder, "iip3.dat"), case.pin, frequency_plan,
                                 bench.window, iip3_post.PATHS)
    with open(os.path.join(folder, "cpu.txt"), encoding="utf-8") as stream:
        cpu = float(stream.read())
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as stream:
        points = re.search(r"^points\s*=\s*(\S+)", stream.read(), re.M)
    return readings, cpu, float(points[1]) if points else float("nan")

COLUMNS = ("Case", "IM3 I 70k", "IM3 I 160k", "IM3 Q 70k", "IM3 Q 160k", "IIP3 IM3 I",
           "IIP3 IM3 Q", "IIP3 bound I", "IIP3 bound Q", "Gain I", "Points (M)", "CPU s")

def row(name):
    found = finished(name)
    if found is None:
        return None
    readings, cpu, points = found
    im3 = [reading.dbc(side.im3) for reading in readings for side in (reading.low, reading.high)]
    return (name, *(f"{value:.1f}" for value in im3),
            *(f"{reading.iip3_im3:+.2f}" for reading in readings),
            *(f"{reading.iip3_bound:+.2f}" for reading in readings),
            f"{readings[0].gain_db:.3f}", f"{points / 1e6:.2f}", f"{cpu:.0f}")

def table(names):
    rows = [found for found in map(row, names) if found is not None]
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(each) + " |" for each in rows]
    return "\n".join(lines)

# Cases of each table of FM I/Q Passive Mixer Design Note, sections 5.4 and 5.5
GROUPS = {
    "real core at tt": [
        "real_pulse_default", "real_pulse_1e-04", "real_pulse_3e-05", "real_pulse_1e-05",
        "real_pulse_3e-06", "real_pulse_1e-04_bypass", "real_pulse_3e-05_bypass",
        "real_pulse_1e-05_bypass", "real_pulse_3e-06_bypass", "real_smooth_100ps_default",
        "real_smooth_100ps_1e-04", "real_smooth_100ps_3e-05", "real_smooth_100ps_1e-05",
        "real_smooth_100ps_3e-06", "real_smooth_33ps_1e-04", "real_smooth_11ps_1e-04"],
    "ideal-TIA core at tt": [
        "ideal_pulse_1e-04", "ideal_pulse_3e-05", "ideal_pulse_1e-05", "ideal_pulse_3e-06",
        "ideal_smooth_100ps_1e-04", "ideal_smooth_100ps_3e-05", "ideal_smooth_100ps_1e-05",
        "ideal_smooth_100ps_3e-06", "ideal_smooth_33ps_1e-04",
        "ideal_smooth_11ps_1e-04"],
    "real core at ss_hot and ff_cold": [
        f"real_{setting}_{corner}" for corner in ("ss_hot", "ff_cold")
        for setting in ("pulse_default", "pulse_3e-06", "smooth_250ps_1e-04",
                        "smooth_33ps_1e-04")],
    "half-width fault at tt": ["real_smooth_33ps_1e-04_half"],
}

GRID_NAMES = {"33ps": "1/30 ns", "250ps": "0.25 ns"}

LEVELS = (("tt", "real_smooth_33ps_1e-04", "real_smooth_33ps_1e-04_tt_m28"),
          ("ss_hot", "real_smooth_250ps_1e-04_ss_hot", "real_smooth_250ps_1e-04_ss_hot_m28"),
          ("ff_cold", "real_smooth_250ps_1e-04_ff_cold", "real_smooth_250ps_1e-04_ff_cold_m28"))


def level_table():
    """Stronger IM3 and IM5 over both paths at -25 and -28 dBm, per corner and grid."""
    columns = ("Corner", "Grid", "IM3 -25 dBm", "IM3 -28 dBm", "IM3 fall", "IM5 -25 dBm",
               "IM5 -28 dBm", "IM5 fall")
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for corner, upper, lower in LEVELS:
        found = [finished(name) for name in (upper, lower)]
        if None in found:
            continue
        im3 = [max(reading.im3_dbc for reading in each[0]) for each in found]
        im5 = [max(reading.im5_dbc for reading in each[0]) for each in found]
        grid = GRID_NAMES[upper.split("_")[2]]
        lines.append(f"| `{corner}` | {grid} | {im3[0]:.1f} | {im3[1]:.1f} | {im3[0] - im3[1]:.1f} "
                     f"| {im5[0]:.1f} | {im5[1]:.1f} | {im5[0] - im5[1]:.1f} |")
    return "\n".join(lines)

def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 bench floor against its cost")
    parser.add_argument("command", choices=("run", "table", "deck"))
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_intermixed_args(argv)
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown cases: {' '.join(unknown)}")
    names = arguments.cases or list(CASES)

    if arguments.command == "deck":
        for name in names:
            print(deck(CASES[name], os.path.join(OUTPUT, name)))
    elif arguments.command == "run":
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(run, names))
    elif arguments.cases:
        text = table(names)
    else:
        parts = [f"{title}\n\n{table(cases)}" for title, cases in GROUPS.items()]
        text = "\n\n".join(parts + [f"level\n\n{level_table()}"])
    if arguments.command == "table":
        os.makedirs(OUTPUT, exist_ok=True)
        with open(os.path.join(OUTPUT, "floor.md"), "w", encoding="utf-8") as stream:
            stream.write(text + "\n")
        print(text)
    return 0

if __name__ == "__main__":
    sys.exit(main())
