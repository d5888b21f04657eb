# ----------------------------------------------------------------------
# floor.py      IIP3 bench floor against its cost
# ----------------------------------------------------------------------
"""Runs the iip3 bench of mixer_core with one setting changed at a time.

    python3 floor.py run [CASE ...]     simulate the named cases, or all
    python3 floor.py run --bands        simulate the cases of the band table
    python3 floor.py table              read every finished case
    python3 floor.py table --bands      write the band table alone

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
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from corners import CORNERS, header, kit_behaviour
from gm_fit import ROOT

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "benches"))
import bands  # noqa: E402
import iip3_post  # noqa: E402

OUTPUT    = os.path.join(ROOT, "build", "study", "floor")
BENCH     = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3.sp")
BANDS     = os.path.join(ROOT, "blocks", "mixer", "benches", "iip3_bands.toml")
NOTE      = os.path.join(ROOT, "blocks", "mixer", "design.md")
CONFIG    = os.path.join(ROOT, "signoff", "mixer.toml")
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

def step_name(step):
    """A grid step (s) as its case name, 100ps for 0.1 ns, 33ps for 1/30 ns."""
    return f"{round(step * 1e12)}ps"

def tolerance_name(reltol):
    """A reltol as its case name, 1e-04 for 1e-4, 3.3e-05 for a third of it."""
    return f"{reltol:.1e}".replace(".0e", "e")

FAULT_NAMES = {"aux_half_width": "half"}

def case_name(step, reltol, corner="tt", fault=None, tia="real"):
    name = f"{tia}_smooth_{step_name(step)}_{tolerance_name(reltol)}"
    if corner != "tt":
        name += f"_{corner}"
    if fault:
        name += f"_{FAULT_NAMES[fault]}"
    return name


@dataclass(frozen=True)
class Setting:
    """A setting of the bench's smooth gates, a fixed grid step and a reltol."""

    step:    float    # s
    reltol:  float

    def members(self):
        """The step and reltol of each of the five readings of bands.READINGS."""
        step, reltol = self.step, self.reltol
        return {"own": (step, reltol), "step/3": (step / 3, reltol),
                "step/9": (step / 9, reltol), "reltol/3": (step, reltol / 3),
                "reltol/9": (step, reltol / 9)}


# Settings whose bands the study reads per core and corner, cheapest
# first. The half-width fault runs at ff_cold only, since it reruns the
# guarantee row there. The 0.25 ns grid read the first core's IM3
# products 2 to 8 dB above its tighter runs, and the core as drawn now
# reads them near -95 dBc, so only the 0.1 ns grid is read.
COARSE        = Setting(0.25e-9, 1e-4)
FINE          = Setting(0.1e-9, 1e-4)
BAND_SETTINGS = (FINE,)
BAND_PLAN     = ((("tt",      None),             BAND_SETTINGS),
                 (("ss_hot",  None),             BAND_SETTINGS),
                 (("ff_cold", None),             BAND_SETTINGS),
                 (("ff_cold", "aux_half_width"), BAND_SETTINGS))

def band_plan():
    """Each (corner, fault, setting) of the band table, in table order."""
    return [(corner, fault, setting) for (corner, fault), settings in BAND_PLAN
            for setting in settings]

def band_cases(setting, corner, fault=None, tia="real"):
    """Case name of each reading of a setting's band."""
    return {reading: case_name(step, reltol, corner, fault, tia)
            for reading, (step, reltol) in setting.members().items()}

# The ideal-TIA core's bands at the bench's setting, for the study of
# the back end
IDEAL_PLAN    = tuple((corner, FINE) for corner in ("tt", "ss_hot", "ff_cold"))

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

    for corner, fault, setting in band_plan():
        for reading, (step, reltol) in setting.members().items():
            found[case_name(step, reltol, corner, fault)] = Case(
                "smooth", step, reltol, corner=corner, fault=fault)

    for corner, setting in IDEAL_PLAN:
        for reading, (step, reltol) in setting.members().items():
            found[case_name(step, reltol, corner, tia="ideal")] = Case(
                "smooth", step, reltol, tia="ideal", corner=corner)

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
             f"tran {sample:.9g} {STOP_S:g} {SETTLE_S:g} {case.step:.9g}",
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

def _statements(text):
    """A deck without its blank, comment and .csparam lines, which change no
    run, since the study's own control block reads no parameter."""
    return [line for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", ".csparam"))]

def finished(name):
    """Readings of a finished case per path, its CPU s and points, or None.

    A case whose deck differs from the one that its settings and the
    schematic give now, in any line that runs, is not finished, so a
    changed netlist is run again.
    """
    folder = os.path.join(OUTPUT, name)
    if not os.path.exists(os.path.join(folder, "cpu.txt")):
        return None
    case = CASES[name]
    with open(os.path.join(folder, "iip3.sp"), encoding="utf-8") as stream:
        if _statements(stream.read()) != _statements(deck(case, folder)):
            return None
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

# ----------------------------------------------------------------------
# Bands of the bench's settings
# ----------------------------------------------------------------------

CORE_NAMES = {None: "intact", "aux_half_width": "aux_half_width"}

def grid_count(step):
    """Time points of a fixed grid of step (s) over the window, both ends in."""
    return round((STOP_S - SETTLE_S) / step) + 1

def band_entry(setting, corner, fault, tia="real"):
    """The five readings of a setting on one core and corner, or the names
    of the cases not yet finished."""
    names = band_cases(setting, corner, fault, tia)
    found = {reading: finished(name) for reading, name in names.items()}
    missing = [names[reading] for reading, each in found.items() if each is None]
    if missing:
        return None, missing
    folder = os.path.join(OUTPUT, names["own"])
    entry = {"core": CORE_NAMES[fault] if tia == "real" else f"{tia}_tia", "corner": corner,
             "step": setting.step,
             "reltol": setting.reltol,
             "netlist": bands.netlist_digest(cells(CASES[names["own"]], folder)),
             "runs": names,
             "cpu": {reading: found[reading][1] for reading in names},
             "extra_points": {reading: found[reading][2] - grid_count(CASES[name].step)
                              for reading, name in names.items()}}
    for figure, attribute in (("iip3_dbm", "iip3_bound"), ("iip3_im3_dbm", "iip3_im3")):
        entry[figure] = {path: {reading: round(getattr(found[reading][0][index], attribute), 3)
                                for reading in names}
                         for index, path in enumerate(iip3_post.PATHS)}
    return entry, []

def band_entries():
    entries, missing = [], []
    for corner, fault, setting in band_plan():
        entry, absent = band_entry(setting, corner, fault)
        missing += absent
        if entry:
            entries.append(entry)
    return entries, missing

def _configuration(config):
    with open(config, "rb") as stream:
        return tomllib.load(stream)

def guarded_rows(config=CONFIG):
    """The rows that judge a guarded IIP3 figure, as (name, figure, min, corners),
    read from the configuration and the limits file it includes."""
    settings = _configuration(config)
    with open(os.path.join(ROOT, settings["include"]), "rb") as stream:
        limits = tomllib.load(stream)
    every = [corner["name"] for corner in limits["corner"]]
    rows = []
    for row in limits.get("spec", []) + settings.get("spec", []):
        figure = row["figure"].split(".", 1)
        if figure[0] == "iip3" and figure[1].endswith("_guarded_dbm"):
            rows.append((row["name"], figure[1].replace("_guarded", ""), row["min"],
                         row.get("corners", every)))
    return rows

def banded(entry, figure, path):
    """The own reading of a band entry with its band."""
    return bands.Banded(entry[figure][path]["own"], bands.band(entry[figure][path]))

def clears(entry, rows):
    """The rows whose limits each path's reading less its band clears, and those it misses."""
    met, missed = [], []
    for name, figure, minimum, corners in rows:
        if entry["corner"] not in corners:
            continue
        worst = min(banded(entry, figure, path).guarded for path in iip3_post.PATHS)
        (met if worst >= minimum else missed).append(name)
    return met, missed

def fault_targets(config=CONFIG):
    """The row each planted fault reruns, as {fault: row name}."""
    settings = _configuration(config)
    return {fault["name"]: fault["fails"].split(":", 1)[1] for fault in settings.get("fault", [])
            if fault["fails"].startswith("spec:")}

def _entry(entries, corner, core, setting):
    return next((each for each in entries if each["corner"] == corner and each["core"] == core
                 and each["step"] == setting.step and each["reltol"] == setting.reltol), None)

def placed(intact, faulted, row):
    """Whether a fault's row lies at least twice the larger band of the intact
    and faulted cores below the intact reading on every path (DR-46)."""
    name, figure, minimum, corners = row
    for path in iip3_post.PATHS:
        first, second = banded(intact, figure, path), banded(faulted, figure, path)
        if first.value - 2 * max(first.band, second.band) < minimum:
            return False
    return True

def chosen(entries, rows, targets=None):
    """The cheapest setting of the intact core at each corner whose guarded
    figures clear every row there, or None where none does.

    Where a planted fault reruns a row at that corner, the setting must also
    leave that row twice the larger band of both cores below the intact
    reading, and a setting without the faulted core's readings is not chosen.
    """
    targets = fault_targets() if targets is None else targets
    choice = {}
    for (corner, fault), settings in BAND_PLAN:
        if fault:
            continue
        faults = [(each, row) for (each_corner, each), _ in BAND_PLAN
                  if each and each_corner == corner
                  for row in rows if row[0] == targets.get(each) and corner in row[3]]
        choice[corner] = None
        for setting in settings:
            entry = _entry(entries, corner, "intact", setting)
            if entry is None or clears(entry, rows)[1]:
                continue
            faulted = [(_entry(entries, corner, CORE_NAMES[each], setting), row)
                       for each, row in faults]
            if all(other is not None and placed(entry, other, row) for other, row in faulted):
                choice[corner] = entry
                break
    return choice

def _toml_table(values):
    return "{ " + ", ".join(f'"{key}" = {value!r}' if not isinstance(value, str)
                            else f'"{key}" = "{value}"' for key, value in values.items()) + " }"

def band_toml(entries):
    lines = ["# ----------------------------------------------------------------------",
             "# iip3_bands.toml   bands of the iip3 bench's settings per corner",
             "# ----------------------------------------------------------------------",
             "# Written by blocks/mixer/study/floor.py table from the floor study's",
             "# run folders, and read by iip3_post.py. Not edited by hand.", ""]
    for entry in entries:
        lines += ["[[band]]",
                  f'core         = "{entry["core"]}"',
                  f'netlist      = "{entry["netlist"]}"',
                  f'corner       = "{entry["corner"]}"',
                  f'step         = {entry["step"]!r}',
                  f'reltol       = {entry["reltol"]!r}',
                  f'runs         = {_toml_table(entry["runs"])}',
                  f'cpu          = {_toml_table(entry["cpu"])}',
                  f'extra_points = {_toml_table(entry["extra_points"])}']
        for figure in ("iip3_dbm", "iip3_im3_dbm"):
            for path in iip3_post.PATHS:
                lines.append(f'{figure}.{path:<13} = {_toml_table(entry[figure][path])}')
        lines.append("")
    return "\n".join(lines)

GRID_TEXT = {0.25e-9: "0.25 ns", 0.1e-9: "0.1 ns"}

def _setting_text(entry):
    grid = GRID_TEXT.get(entry["step"]) or f"{entry['step']:.3g} s"
    reltol = f"{entry['reltol']:.0e}".replace("e-0", "e-")
    return f"{grid} at reltol {reltol}"

def band_markdown(entries, rows):
    choice = chosen(entries, rows)
    digests = sorted({(entry["core"], entry["netlist"]) for entry in entries})
    lines = ["<!-- Written by blocks/mixer/study/floor.py table from iip3_bands.toml. -->", "",
             "The readings ran on these netlists of `mixer_core`, named by the digest that "
             "`bands.netlist_digest` takes of their subcircuits.", "",
             "| Core | Netlist digest |", "|---|---|"]
    lines += [f"| {core} | `{digest}` |" for core, digest in digests]
    for figure, title in (("iip3_im3_dbm", "`iip3_im3_dbm`, from IM3 alone"),
                          ("iip3_dbm", "`iip3_dbm`, with the fifth-order bound")):
        lines += ["", f"The table gives {title}, in dBm, per corner, core, setting and path.",
                  "", "| Corner | Core | Setting | Path | own | step/3 | step/9 | reltol/3 "
                  "| reltol/9 | Band | Reading less band |", "|" + "---|" * 11]
        for entry in entries:
            for path in iip3_post.PATHS:
                readings = entry[figure][path]
                reading = banded(entry, figure, path)
                mark = " (bench)" if choice.get(entry["corner"]) is entry else ""
                lines.append(f"| `{entry['corner']}` | {entry['core']} | "
                             f"{_setting_text(entry)}{mark} | {path} | "
                             + " | ".join(f"{readings[reading]:+.2f}" for reading in bands.READINGS)
                             + f" | {reading.band:.2f} | {reading.guarded:+.2f} |")
    lines += ["", "The table gives the run of each reading, the floor study case of that name, "
              "with its CPU seconds and its time points beyond the grid's count.", "",
              "| Corner | Core | Setting | " + " | ".join(bands.READINGS) + " |",
              "|" + "---|" * 8]
    for entry in entries:
        cells_text = [f"`{entry['runs'][reading]}`, {entry['cpu'][reading]:.0f} s, "
                      f"{entry['extra_points'][reading]:+.0f}" for reading in bands.READINGS]
        lines.append(f"| `{entry['corner']}` | {entry['core']} | {_setting_text(entry)} | "
                     + " | ".join(cells_text) + " |")
    return "\n".join(lines)

def fault_corner():
    """The corner at which the band plan reads the half-width fault."""
    return next(corner for (corner, fault), _ in BAND_PLAN if fault == "aux_half_width")

def fault_markdown(entries):
    """The half-width fault's drop at each setting read on both cores at its corner."""
    corner = fault_corner()
    lines = [f"The table gives the half-width fault's drop in `iip3_im3_dbm` at `{corner}` on each "
             "setting against twice the larger band of the two cores (DR-46).", "",
             "| Setting | Path | Intact | Band | Half width | Band | Drop | Twice the larger band "
             "| Counts |", "|" + "---|" * 9]
    for setting in BAND_SETTINGS:
        pair = [_entry(entries, corner, core, setting) for core in ("intact", "aux_half_width")]
        if None in pair:
            continue
        for path in iip3_post.PATHS:
            intact, half = (banded(each, "iip3_im3_dbm", path) for each in pair)
            lines.append(f"| {_setting_text(pair[0])} | {path} | {intact.value:+.2f} | "
                         f"{intact.band:.2f} | {half.value:+.2f} | {half.band:.2f} | "
                         f"{intact.value - half.value:+.2f} | "
                         f"{2 * max(intact.band, half.band):.2f} | "
                         f"{'yes' if bands.exceeds(intact, half) else 'no'} |")
    return "\n".join(lines)

BEGIN = "<!-- band table begins -->"
END   = "<!-- band table ends -->"

def write_bands():
    """Writes iip3_bands.toml and the band table of the design note, and
    returns the cases not yet finished."""
    entries, missing = band_entries()
    if not entries:
        return missing
    with open(BANDS, "w", encoding="utf-8") as stream:
        stream.write(band_toml(entries))
    with open(NOTE, encoding="utf-8") as stream:
        note = stream.read()
    if note.count(BEGIN) != 1 or note.count(END) != 1:
        raise RuntimeError(f"{NOTE} does not hold one band table between {BEGIN} and {END}")
    head, rest = note.split(BEGIN)
    tail = rest.split(END)[1]
    text = band_markdown(entries, guarded_rows()) + "\n\n" + fault_markdown(entries)
    with open(NOTE, "w", encoding="utf-8") as stream:
        stream.write(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return missing

def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 bench floor against its cost")
    parser.add_argument("command", choices=("run", "table", "deck"))
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--bands", action="store_true",
                        help="the cases of the band table alone, finest grid first")
    arguments = parser.parse_intermixed_args(argv)
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown cases: {' '.join(unknown)}")
    if arguments.bands and arguments.cases:
        parser.error("give cases or --bands, not both")
    if arguments.bands:
        arguments.cases = sorted({name for corner, fault, setting in band_plan()
                                  for name in band_cases(setting, corner, fault).values()},
                                 key=lambda name: (CASES[name].step, name))
    names = arguments.cases or list(CASES)

    if arguments.command == "deck":
        for name in names:
            print(deck(CASES[name], os.path.join(OUTPUT, name)))
    elif arguments.command == "run":
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(run, names))
    elif arguments.bands:
        text = "band table written"
    elif arguments.cases:
        text = table(names)
    else:
        parts = [f"{title}\n\n{table(cases)}" for title, cases in GROUPS.items()]
        text = "\n\n".join(parts + [f"level\n\n{level_table()}"])
    if arguments.command == "table" and (arguments.bands or not arguments.cases):
        missing = write_bands()
        if missing:
            print(f"floor: the band table lacks the unfinished cases {' '.join(missing)}",
                  file=sys.stderr)
    if arguments.command == "table":
        os.makedirs(OUTPUT, exist_ok=True)
        with open(os.path.join(OUTPUT, "floor.md"), "w", encoding="utf-8") as stream:
            stream.write(text + "\n")
        print(text)
    return 0

if __name__ == "__main__":
    sys.exit(main())
