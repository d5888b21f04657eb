# ----------------------------------------------------------------------
# sizing.py     auxiliary sizing on the whole core
# ----------------------------------------------------------------------
"""Auxiliary widths and bias chosen on the whole core's iip3 deck.

    python3 sizing.py run [--points P ...] [--corners C ...]
    python3 sizing.py table

Each case runs the iip3 bench's stimulus on mixer_core, real quads and
TIAs, with the Gm stage of one design point and auxiliary state. Run
folders land in build/study/sizing/CASE/ at the repository root.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import floor
from corners import CORNERS, header, kit_behaviour
from gm_fit import ROOT, Point, variant

sys.path.insert(0, os.path.join(ROOT, "blocks", "mixer", "benches"))
import iip3_post  # noqa: E402

OUTPUT  = os.path.join(ROOT, "build", "study", "sizing")
ORDER   = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
STATES  = ("full", "half", "none")

# ----------------------------------------------------------------------
# Design points
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """Auxiliary fingers per side and the replica fingers that bias them.

    The gate replicas take 5 uA each. A limiter replica of limiter times
    the gate replica's fingers runs the auxiliary device at that fraction
    of its saturated density.
    """

    n_aux:      int
    p_aux:      int
    n_gate:     int
    p_gate:     int
    n_limiter:  float
    p_limiter:  float

    @property
    def name(self):
        return (f"n{self.n_aux}g{self.n_gate}l{self.n_limiter:g}"
                f"_p{self.p_aux}g{self.p_gate}l{self.p_limiter:g}")

    def point(self, state="full"):
        sizes = {"XMNG": {"m": self.n_gate}, "XMPG": {"m": self.p_gate}}
        for name in ("XMNA", "XMNL"):
            sizes[name] = {"m": round(self.n_limiter * self.n_gate)}
        for name in ("XMPA", "XMPL"):
            sizes[name] = {"m": round(self.p_limiter * self.p_gate)}
        for name in ("XMN3", "XMN4", "XMN5", "XMN6"):
            sizes[name] = {"m": max(self.n_aux, 1)}
        for name in ("XMP3", "XMP4", "XMP5", "XMP6"):
            sizes[name] = {"m": max(self.p_aux, 1)}
        drop = ()
        if self.n_aux == 0:
            drop += ("XMN3", "XMN4", "XMN5", "XMN6")
        if self.p_aux == 0:
            drop += ("XMP3", "XMP4", "XMP5", "XMP6")
        return Point(sizes=sizes, auxiliary=state, drop=drop)


POINTS = {design.name: design for design in (
    Design(4, 1, 4, 8, 1, 2),
    Design(6, 1, 4, 8, 1, 2),
    Design(8, 1, 4, 8, 1, 2),
    Design(16, 0, 8, 8, 2, 2),
    Design(12, 0, 8, 8, 2, 2),
    Design(12, 0, 8, 8, 1.5, 2),
    Design(16, 1, 8, 8, 2, 2),
)}

# The point that gm_stage.spice draws
DRAWN = "n16g8l2_p1g8l2"

# Without its auxiliary devices and limiters every point is the same core
# but for the fingers of the gate and limiter replicas, which reach the
# signal only through 100 kohm bias resistors. The drawn point's row takes
# this point's runs where it has none of its own.
NONE_TWIN = "n8g4l1_p1g8l2"

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

PIN = -25.0

def case_name(design, state, corner, setting=floor.FINE, pin=PIN):
    name = (f"{design}_{state}_{corner}_{floor.step_name(setting.step)}"
            f"_{floor.tolerance_name(setting.reltol)}")
    return name if pin == PIN else f"{name}_m{-pin:g}"


def deck(design, state, corner, setting=floor.FINE, pin=PIN):
    case = floor.Case("smooth", setting.step, setting.reltol, corner=corner, pin=pin)
    parts = []
    for name in floor.CELLS:
        if name == "gm_stage":
            parts.append(variant(POINTS[design].point(state), fit=False))
            continue
        with open(os.path.join(floor.SCHEMATIC, f"{name}.spice"), encoding="utf-8") as stream:
            parts.append(stream.read())
    return (f"* sizing case {design} {state} at {corner}\n{header(CORNERS[corner])}\n"
            + "\n".join(parts) + f"\n{floor.stimulus(case)}\n{floor.control(case)}")


def run(job):
    design, state, corner, setting, *level = job
    pin = level[0] if level else PIN
    name = case_name(design, state, corner, setting, pin)
    folder = os.path.join(OUTPUT, name)
    os.makedirs(folder, exist_ok=True)
    text = deck(design, state, corner, setting, pin)
    path = os.path.join(folder, "iip3.sp")
    if os.path.exists(os.path.join(folder, "cpu.txt")) and open(path).read() == text:
        return name
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    if os.path.exists(os.path.join(folder, "cpu.txt")):
        os.remove(os.path.join(folder, "cpu.txt"))

    # wait4 gives this run's own CPU time while other workers run beside it
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen([floor.NGSPICE, "-b", "iip3.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=kit_behaviour(folder))
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        print(f"sizing: {name} failed, see {folder}/run.log", flush=True)
        return name
    with open(os.path.join(folder, "cpu.txt"), "w") as stream:
        stream.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    print(f"sizing: {name} done in {usage.ru_utime + usage.ru_stime:.0f} CPU s", flush=True)
    return name


def reading(name, pin=PIN):
    """The post script's reading of each path of a finished case, or None."""
    folder = os.path.join(OUTPUT, name)
    if not os.path.exists(os.path.join(folder, "cpu.txt")):
        return None
    bench = iip3_post.read_deck(floor.BENCH)
    frequency_plan = iip3_post.plan(bench.lo, bench.tones)
    return iip3_post.analyse(os.path.join(folder, "iip3.dat"), pin, frequency_plan,
                             bench.window, iip3_post.PATHS)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

FLOOR_STATES = {"full": None, "half": "aux_half_width"}

def drawn_reading(state, corner):
    """The band study's own reading of the drawn point, which runs the same
    netlist, where it has one, else None."""
    fault = FLOOR_STATES.get(state, "none")
    if fault == "none" or (corner, fault) not in [(each, other) for (each, other), _ in floor.BAND_PLAN]:
        return None
    found = floor.finished(floor.case_name(floor.FINE.step, floor.FINE.reltol, corner, fault))
    return None if found is None else found[0]


def worst(found):
    """The weaker path's iip3_im3_dbm and the stronger IM3 product in dBc."""
    return (min(each.iip3_im3 for each in found), max(each.im3_dbc for each in found))


def sizing_table():
    lines = ["| Point | State | " + " | ".join(f"`{corner}`" for corner in ORDER) + " | Worst |",
             "|" + "---|" * (len(ORDER) + 3)]
    for design in POINTS:
        for state in STATES:
            cells, values = [], []
            for corner in ORDER:
                found = reading(case_name(design, state, corner))
                if found is None and design == DRAWN:
                    found = drawn_reading(state, corner)
                if found is None and design == DRAWN and state == "none":
                    found = reading(case_name(NONE_TWIN, state, corner))
                if found is None:
                    cells.append("")
                    continue
                iip3, im3 = worst(found)
                values.append(iip3)
                cells.append(f"{iip3:+.2f} ({im3:.1f})")
            if values:
                least = f"{min(values):+.2f}" if len(values) == len(ORDER) else ""
                lines.append(f"| {design} | {state} | " + " | ".join(cells) + f" | {least} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="auxiliary sizing on the whole core")
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run")
    runs.add_argument("--points", nargs="+", choices=list(POINTS))
    runs.add_argument("--states", nargs="+", choices=STATES)
    runs.add_argument("--corners", nargs="+", default=list(ORDER), choices=ORDER)
    runs.add_argument("--workers", type=int, default=6)
    commands.add_parser("table")
    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        # Every point at full width, and the drawn point at half and none,
        # unless the points or states are named
        pairs = ([(design, state) for design in arguments.points or POINTS
                  for state in arguments.states or ["full"]]
                 if arguments.points or arguments.states else
                 [(design, "full") for design in POINTS] + [(DRAWN, "half"), (DRAWN, "none")])
        jobs = [(design, state, corner, floor.FINE) for design, state in pairs
                for corner in arguments.corners]
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(run, jobs))
    else:
        text = sizing_table()
        os.makedirs(OUTPUT, exist_ok=True)
        with open(os.path.join(OUTPUT, "sizing.md"), "w", encoding="utf-8") as stream:
            stream.write(text + "\n")
        print(text)


if __name__ == "__main__":
    main()
