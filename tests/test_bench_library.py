# ----------------------------------------------------------------------
# test_bench_library.py   library benchmark's counts and failed runs
# ----------------------------------------------------------------------

import os

import pytest

from scripts import ROOT, load

import klayout.db as db

bench = load("bench_library", os.path.join(ROOT, "bench", "library.py"))

# ----------------------------------------------------------------------
# Shape counts
# ----------------------------------------------------------------------


def hierarchy(path, columns, rows, extra_top=None):
    """A top with a columns x rows array of a leaf of three boxes and one text."""
    layout = db.Layout()
    leaf = layout.create_cell("leaf")
    index = layout.layer(68, 20)
    for step in range(3):
        leaf.shapes(index).insert(db.Box(step * 100, 0, step * 100 + 50, 50))
    leaf.shapes(index).insert(db.Text("p", db.Trans(0, 0)))
    top = layout.create_cell("top")
    top.shapes(index).insert(db.Box(0, 0, 10, 10))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(), db.Vector(400, 0),
                                db.Vector(0, 100), columns, rows))
    if extra_top:
        layout.create_cell(extra_top).shapes(index).insert(db.Box(0, 0, 5, 5))
    layout.write(str(path))
    return str(path)


@pytest.mark.parametrize("columns, rows", [(4, 2), (2, 4), (1, 1)])
def test_shape_counts_expand_arrays(tmp_path, columns, rows):
    path = hierarchy(tmp_path / "array.gds", columns, rows)
    assert bench.shape_counts(path) == (4, 1 + 3 * columns * rows, columns * rows)


def test_two_top_cells_are_refused(tmp_path):
    path = hierarchy(tmp_path / "two.gds", 2, 2, extra_top="stray")
    with pytest.raises(bench.BenchError, match="2 top cells"):
        bench.shape_counts(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.shape_counts(str(tmp_path / "missing.gds"))


# ----------------------------------------------------------------------
# Magic runs that cannot give a time
# ----------------------------------------------------------------------


def test_missing_magic_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="magic is not on PATH"):
        bench.main()


def test_magic_script_error_fails_the_run(tmp_path):
    script = bench.magic_script("no_such_command_here")
    with pytest.raises(bench.BenchError, match="BENCH ERROR|failed"):
        bench.run_magic(str(tmp_path), "broken", script)


def test_magic_script_that_stops_early_fails_the_run(tmp_path):
    script = "quit -noprompt\n" + bench.magic_script("")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.run_magic(str(tmp_path), "short", script)
