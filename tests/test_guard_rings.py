# ----------------------------------------------------------------------
# test_guard_rings.py   guard-ring check on drawn GDS cases
# ----------------------------------------------------------------------

import os
import subprocess

import pytest

from scripts import PYTHON, ROOT, load

SCRIPT = os.path.join(ROOT, "checks", "guard_rings.py")

guard_rings = load("guard_rings", SCRIPT)
cases = load("guard_ring_cases", os.path.join(ROOT, "tests", "cases", "guard_ring_cases.py"))

# ----------------------------------------------------------------------
# Expected outcomes
# ----------------------------------------------------------------------

# case: (reason phrase or None for a pass, failing cell, gates counted)
OUTCOMES = {
    "nfet_in_p_ring":                     (None,                     None,                      1),
    "pfet_in_n_ring":                     (None,                     None,                      1),
    "shared_bar":                         (None,                     None,                      2),
    "nested_inner_right":                 (None,                     None,                      1),
    "array_of_ringed_primitives":         (None,                     None,                      1),
    "block_ring_around_ringed_primitive": (None,                     None,                      1),
    "no_ring":                            (guard_rings.NO_RING,      "nfet_bare",               1),
    "block_ring_only":                    (guard_rings.NO_RING,      "nfet_bare",               1),
    "ring_gap":                           (guard_rings.NO_RING,      "nfet_open_ring",          1),
    "ring_gap_one_grid":                  (guard_rings.NO_RING,      "nfet_open_ring",          1),
    "shared_bar_left_unstrapped":         (guard_rings.NOT_STRAPPED, "nfet_pair_shared_bar",    2),
    "shared_bar_right_unstrapped":        (guard_rings.NOT_STRAPPED, "nfet_pair_shared_bar",    2),
    "nfet_in_n_ring":                     (guard_rings.WRONG_KIND,   "nfet_n_ring",             1),
    "pfet_in_p_ring":                     (guard_rings.WRONG_KIND,   "pfet_p_ring",             1),
    "pfet_in_n_ring_without_well":        (guard_rings.WRONG_KIND,   "pfet_n_ring_no_well",     1),
    "nested_inner_wrong":                 (guard_rings.WRONG_KIND,   "nfet_nested_inner_wrong", 1),
    "no_strap":                           (guard_rings.NOT_STRAPPED, "nfet_unstrapped",         1),
    "strap_broken":                       (guard_rings.NOT_STRAPPED, "nfet_strap_broken",       1),
    "strap_broken_one_grid":              (guard_rings.NOT_STRAPPED, "nfet_strap_broken",       1),
    "no_contacts":                        (guard_rings.NOT_STRAPPED, "nfet_no_licon",           1),
    "gate_across_cells":                  (guard_rings.ACROSS_CELLS, "poly_and_ring",           1),
}

UNREADABLE = ("garbled", "truncated")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    return {name: case(str(folder)) for name, case in cases.CASES.items()}


def run(*paths, environ=None):
    env = dict(os.environ if environ is None else environ)
    result = subprocess.run([PYTHON, SCRIPT, *paths], capture_output=True, text=True,
                            cwd=ROOT, env=env, timeout=120)
    return result


def test_every_case_has_an_outcome():
    assert set(cases.CASES) == set(OUTCOMES) | set(UNREADABLE) | {"ring_without_gate"}


# ----------------------------------------------------------------------
# Python interface
# ----------------------------------------------------------------------


@pytest.mark.parametrize("name", sorted(OUTCOMES))
def test_check(drawn, name):
    reason, cell, gates = OUTCOMES[name]
    result = guard_rings.survey(drawn[name])
    assert result.gates == gates
    assert guard_rings.check(drawn[name]) == result.findings
    if reason is None:
        assert result.findings == []
    else:
        assert len(result.findings) == 1
        finding = result.findings[0]
        assert reason in finding.reason
        assert finding.cell == cell


def test_gate_box_in_um(drawn):
    finding, = guard_rings.check(drawn["no_ring"])
    assert "cell nfet_bare: gate (-0.075, -0.210; 0.075, 0.210) um: no guard ring" in str(finding)


@pytest.mark.parametrize("name, left", [("shared_bar_left_unstrapped", -0.075),
                                        ("shared_bar_right_unstrapped", 2.215)])
def test_shared_bar_fails_only_its_own_gate(drawn, name, left):
    finding, = guard_rings.check(drawn[name])
    assert finding.box.left == pytest.approx(left)


def test_block_ring_counts_only_its_primitive(drawn):
    result = guard_rings.survey(drawn["block_ring_only"])
    assert result.cells == 1
    assert [finding.cell for finding in result.findings] == ["nfet_bare"]


def test_no_gate_is_a_finding(drawn):
    finding, = guard_rings.check(drawn["ring_without_gate"])
    assert finding.reason == guard_rings.NO_GATE


@pytest.mark.parametrize("name", UNREADABLE)
def test_unreadable_file_raises(drawn, name):
    with pytest.raises(guard_rings.CheckError):
        guard_rings.check(drawn[name])


def test_missing_file_raises(tmp_path):
    with pytest.raises(guard_rings.CheckError):
        guard_rings.check(str(tmp_path / "absent.gds"))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------


@pytest.mark.parametrize("name", sorted(OUTCOMES))
def test_command(drawn, name):
    reason, cell, gates = OUTCOMES[name]
    result = run(drawn[name])
    lines = result.stdout.splitlines()
    failures = 0 if reason is None else 1
    assert lines[-1] == f"guard rings: {gates} gates in 1 cells, {failures} failures"
    if reason is None:
        assert result.returncode == 0
        assert len(lines) == 1
    else:
        assert result.returncode == 1
        assert f"cell {cell}: gate" in lines[0]
        assert reason in lines[0]


def test_command_no_gate(drawn):
    result = run(drawn["ring_without_gate"])
    assert result.returncode == 1
    assert "no MOS gate found" in result.stdout


def test_command_several_files_pass(drawn):
    result = run(drawn["nfet_in_p_ring"], drawn["pfet_in_n_ring"])
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "guard rings: 2 gates in 2 cells, 0 failures"


@pytest.mark.parametrize("order", [("nfet_in_p_ring", "no_ring"), ("no_ring", "nfet_in_p_ring")])
def test_command_one_failing_file_fails(drawn, order):
    result = run(*(drawn[name] for name in order))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "guard rings: 2 gates in 2 cells, 1 failures"


@pytest.mark.parametrize("name", UNREADABLE)
def test_command_unreadable(drawn, name):
    result = run(drawn[name])
    assert result.returncode == 2
    assert "unreadable GDS" in result.stderr


def test_command_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


def test_command_missing_among_good(drawn, tmp_path):
    result = run(drawn["nfet_in_p_ring"], str(tmp_path / "absent.gds"))
    assert result.returncode == 2


def test_command_no_arguments():
    assert run().returncode == 2


def test_command_no_layer_map(drawn, tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run(drawn["nfet_in_p_ring"], environ=environ)
    assert result.returncode == 2
    assert "no layer map" in result.stderr


def test_cases_script_draws_every_case(tmp_path):
    result = subprocess.run([PYTHON, os.path.join(ROOT, "tests", "cases", "guard_ring_cases.py"),
                             str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    assert len(result.stdout.split()) == len(cases.CASES)
