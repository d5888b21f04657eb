# ----------------------------------------------------------------------
# levers.py     conv and bw benches with and without bypass
# ----------------------------------------------------------------------
"""Runs the conv and bw benches of mixer_core at each corner, once without
and once with bypass=1, and prints their figures.

    python3 levers.py [--workers N]

Run folders land in build/study/levers/BENCH_CORNER_SETTING/.
"""

import argparse
import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from corners import CORNERS, SPECIFIED, header, kit_behaviour
from floor import CELLS, NGSPICE, SCHEMATIC
from gm_fit import ROOT

OUTPUT   = os.path.join(ROOT, "build", "study", "levers")
BENCHES  = os.path.join(ROOT, "blocks", "mixer", "benches")
SETTINGS = {"no_bypass": "", "bypass": "option bypass=1\n"}
POSTS    = {"bw": os.path.join(BENCHES, "bw_post.py")}


def deck(bench, corner, setting):
    with open(os.path.join(BENCHES, f"{bench}.sp"), encoding="utf-8") as stream:
        text = stream.read()
    text = re.sub(r"^option bypass=1\n", "", text, flags=re.M)
    text = text.replace("set num_threads=1\n", "set num_threads=1\n" + SETTINGS[setting], 1)
    cells = []
    for name in CELLS:
        with open(os.path.join(SCHEMATIC, f"{name}.spice"), encoding="utf-8") as stream:
            cells.append(stream.read())
    return f"* levers case\n{header(CORNERS[corner])}\n" + "\n".join(cells) + "\n" + text


def run(job):
    bench, corner, setting = job
    folder = os.path.join(OUTPUT, f"{bench}_{corner}_{setting}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as stream:
        stream.write(deck(bench, corner, setting))

    # wait4 gives this run's own CPU time while other workers run beside it
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen([NGSPICE, "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=kit_behaviour(folder))
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"{bench} failed in {folder}, see run.log")
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    if bench in POSTS:
        post = subprocess.run([sys.executable, POSTS[bench], "--folder", folder],
                              capture_output=True, text=True, check=True)
        text = post.stdout
    figures = re.findall(r"^(\w+)\s*=\s*(\S+)$", text, re.M)
    cpu = usage.ru_utime + usage.ru_stime
    line = " ".join(f"{name}={float(value):.4f}" for name, value in figures)
    line = f"{bench} {corner} {setting} cpu={cpu:.1f} {line}"
    print(line, flush=True)
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description="conv and bw with and without bypass")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(SPECIFIED), choices=SPECIFIED)
    arguments = parser.parse_args(argv)
    jobs = list(itertools.product(("conv", "bw"), arguments.corners, SETTINGS))
    with ThreadPoolExecutor(arguments.workers) as pool:
        lines = list(pool.map(run, jobs))
    with open(os.path.join(OUTPUT, "levers.txt"), "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
