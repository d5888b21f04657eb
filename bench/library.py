# ----------------------------------------------------------------------
# library.py    redpal drawing time against the kit's Magic generators
# ----------------------------------------------------------------------
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

import redpal  # noqa: E402

REPEATS     = 20        # redpal drawings of each case
MAGIC_RUNS  = (10, 50)  # Magic drawings in each of two runs
COLUMNS     = 64
ROWS        = 64
UNIT_WIDTH  = 420       # nm
UNIT_LENGTH = 150
PITCH_X     = 3350      # as in the gallery's array_nfet_8x8
PITCH_Y     = 3550
PAIR_WIDTH  = 1000
PAIR_LENGTH = 150
PAIR_UNITS  = 4         # per device, two fingers each: 16 fingers

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                       "sky130A.magicrc")


class BenchError(RuntimeError):
    """A tool that is missing or a run that failed."""


# ----------------------------------------------------------------------
# Shape counts
# ----------------------------------------------------------------------


def shape_counts(path):
    """Return (shapes stored, shapes flat, devices placed) of a GDS file's top cell.

    Texts are left out. Devices are placements of cells without children.
    Raises BenchError for a file with other than one top cell.
    """
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BenchError(f"{path} holds {len(tops)} top cells, not one")

    placed = {tops[0].cell_index(): 1}
    for index in layout.each_cell_top_down():
        for instance in layout.cell(index).each_inst():
            child = instance.cell_index
            placed[child] = placed.get(child, 0) + placed.get(index, 0) * instance.size()

    stored = flat = devices = 0
    for cell in layout.each_cell():
        count = sum(1 for index in layout.layer_indexes()
                    for item in cell.shapes(index).each() if not item.is_text())
        stored += count
        flat += count * placed.get(cell.cell_index(), 0)
        if cell.child_cells() == 0:
            devices += placed.get(cell.cell_index(), 0)
    return stored, flat, devices


# ----------------------------------------------------------------------
# redpal
# ----------------------------------------------------------------------


def redpal_unit(layout):
    cell, _ = redpal.nfet_01v8(layout, UNIT_WIDTH, UNIT_LENGTH, 1)
    return cell


def redpal_array(layout):
    unit = redpal.nfet_01v8(layout, UNIT_WIDTH, UNIT_LENGTH, 1)
    cell, _ = redpal.unit_array(layout, unit, PITCH_X, PITCH_Y, columns=COLUMNS, rows=ROWS,
                                label="d")
    return cell


def redpal_pair(layout):
    cell, _ = redpal.diff_pair(layout, "nfet_01v8", PAIR_WIDTH, PAIR_LENGTH, units=PAIR_UNITS)
    return cell


def run_redpal(draw, folder, name):
    """Return (CPU s per drawing, GDS path), each drawing in a new layout."""
    seconds = 0.0
    for _ in range(REPEATS):
        layout = redpal.new_layout()
        start = time.process_time()
        cell = draw(layout)
        seconds += time.process_time() - start
    return seconds / REPEATS, redpal.write_gds(cell, os.path.join(folder, f"redpal_{name}.gds"))


# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------

# The kit's nfet generator draws the unit in its guard ring
MAGIC_UNIT = """
set unit [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w @W@ l @L@ nf 1}]
for {set run 0} {$run < @REPEATS@} {incr run} {
    load unit_$run -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw $unit
}
"""

# Magic's array command places the unit as one array use, as redpal does,
# at the unit's own size rather than the gallery's pitch
MAGIC_ARRAY = """
set unit [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w @W@ l @L@ nf 1}]
for {set run 0} {$run < @REPEATS@} {incr run} {
    load unit_$run -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw $unit
    load array_$run -silent
    box 0 0 0 0
    getcell unit_$run
    array @COLUMNS@ @ROWS@
}
"""

# The generator has no common-centroid pair, so the pair is one device of 16 fingers
MAGIC_PAIR = """
set device [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w @W@ l @L@ nf @NF@}]
for {set run 0} {$run < @REPEATS@} {incr run} {
    load pair_$run -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw $device
}
"""

MAGIC_WRITE = """
load @CELL@
gds write @PATH@
"""


def magic_script(body, **values):
    for key, value in values.items():
        body = body.replace(f"@{key}@", str(value))
    return ("if {[catch {\n" + body + "\n} message]} {\n"
            "    puts \"BENCH ERROR $message\"\n    quit -noprompt\n}\n"
            "puts \"BENCH DONE\"\nquit -noprompt\n")


def run_magic(folder, name, body):
    """Run one Magic script in batch mode and return its CPU seconds.

    Raises BenchError when Magic exits non-zero or the script does not
    reach its end.
    """
    script = os.path.join(folder, f"{name}.tcl")
    with open(script, "w") as stream:
        stream.write(body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or "BENCH DONE" not in result.stdout or "BENCH ERROR" in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"Magic run {name} failed with exit code {result.returncode}:\n{tail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------


def main():
    if shutil.which("magic") is None:
        raise BenchError("magic is not on PATH; the benchmark needs the kit's Magic generators")
    if not os.path.isfile(MAGICRC):
        raise BenchError(f"Magic's start-up file {MAGICRC} is missing")

    folder = tempfile.mkdtemp(prefix="bench_library_")
    unit = {"W": UNIT_WIDTH / 1000, "L": UNIT_LENGTH / 1000, "COLUMNS": COLUMNS + 2, "ROWS": ROWS + 2}
    pair = {"W": PAIR_WIDTH / 1000, "L": PAIR_LENGTH / 1000, "NF": 4 * PAIR_UNITS}
    cases = [
        ("unit",  redpal_unit,  MAGIC_UNIT,  "unit_0",  unit),
        ("array", redpal_array, MAGIC_ARRAY, "array_0", unit),
        ("pair",  redpal_pair,  MAGIC_PAIR,  "pair_0",  pair),
    ]

    # Magic's start-up, mostly the technology and the generator scripts,
    # drops out of the difference between two runs of unequal length.
    # A first run warms the file cache.
    run_magic(folder, "start_up", magic_script(""))

    rows = []
    for case, draw, body, cell, values in cases:
        seconds, path = run_redpal(draw, folder, case)
        rows.append((case, "redpal", seconds, path))

        few, many = (run_magic(folder, f"{case}_{count}", magic_script(body, REPEATS=count, **values))
                     for count in MAGIC_RUNS)
        path = os.path.join(folder, f"magic_{case}.gds")
        run_magic(folder, f"{case}_gds", magic_script(body + MAGIC_WRITE, REPEATS=1, CELL=cell,
                                                      PATH=path, **values))
        rows.append((case, "magic", (many - few) / (MAGIC_RUNS[1] - MAGIC_RUNS[0]), path))

    print(f"unit array: {COLUMNS} x {ROWS} nfet_01v8 units of W {UNIT_WIDTH} nm, L {UNIT_LENGTH} nm, "
          f"each in its guard ring, with a ring of dummy units")
    print(f"pair: nfet_01v8 of {4 * PAIR_UNITS} fingers of W {PAIR_WIDTH} nm, L {PAIR_LENGTH} nm; "
          f"redpal draws diff_pair with units={PAIR_UNITS}, Magic one device of nf={4 * PAIR_UNITS}")
    print(f"CPU s per drawing: redpal's mean of {REPEATS} in one process, its import not "
          f"counted; Magic's difference of runs of {MAGIC_RUNS[1]} and {MAGIC_RUNS[0]} "
          f"drawings, over {MAGIC_RUNS[1] - MAGIC_RUNS[0]}; shapes leave texts out")
    print()
    print(f"{'case':<22}{'tool':<8}{'CPU s':>10}{'devices':>9}{'shapes stored':>15}{'shapes flat':>13}")
    for case, tool, seconds, path in rows:
        stored, flat, devices = shape_counts(path)
        wanted = (COLUMNS + 2) * (ROWS + 2) if case == "array" else 1
        if devices != wanted or flat == 0:
            raise BenchError(f"{tool} drew {devices} devices and {flat} shapes for the {case}, "
                             f"where {wanted} devices are wanted; see {folder}")
        if seconds <= 0:
            raise BenchError(f"{tool} took {seconds:.4f} CPU s for the {case}, which is no "
                             f"measurement; see {folder}")
        print(f"{case:<22}{tool:<8}{seconds:>10.4f}{devices:>9}{stored:>15}{flat:>13}")
    print()
    times = {(case, tool): seconds for case, tool, seconds, _ in rows}
    for case in ("unit", "array", "pair"):
        print(f"ratio Magic / redpal, {case}: {times[(case, 'magic')] / times[(case, 'redpal')]:.2f}")
    shutil.rmtree(folder)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bench-library: {error}", file=sys.stderr)
        sys.exit(1)
