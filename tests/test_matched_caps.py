# ----------------------------------------------------------------------
# test_matched_caps.py   wiring capacitance imbalance of matched nets
# ----------------------------------------------------------------------

import os
import subprocess

import pytest

from scripts import PYTHON, ROOT, load

SCRIPT = os.path.join(ROOT, "gallery", "benches", "matched_caps.py")
CASE   = os.path.join(ROOT, "tests", "cases", "matched_caps_pair.spice")

matched_caps = load("matched_caps", SCRIPT)

# ----------------------------------------------------------------------
# Hand results for tests/cases/matched_caps_pair.spice
# ----------------------------------------------------------------------

# drains: da = 1.2 + 0.3 + 0.5 = 2.0 fF, db = 1.4 + 0.3 + 0.5 = 2.2 fF,
#         100 * |2.0 - 2.2| / 2.1 = 9.5238 %
# gates:  ga = 0.8 + 0.1 = 0.9 fF, gb = 0.9 + 0.1 = 1.0 fF,
#         100 * |0.9 - 1.0| / 0.95 = 10.5263 %
DRAIN_PCT = 100 * 0.2 / 2.1

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def case_text():
    with open(CASE, encoding="utf-8") as handle:
        return handle.read()


def variant(folder, name, old, new):
    """The case netlist with one piece of text replaced, written to folder."""
    text = case_text()
    assert old in text
    path = os.path.join(str(folder), name)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text.replace(old, new))
    return path


def swapped(text, first, second):
    marker = "\0"
    return text.replace(first, marker).replace(second, first).replace(marker, second)


def run(*arguments, netlist=None):
    environ = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environ["SIGNOFF_NETLIST"] = netlist
    return subprocess.run([PYTHON, SCRIPT, *arguments], capture_output=True, text=True,
                          cwd=ROOT, env=environ, timeout=60)


# ----------------------------------------------------------------------
# Figures against the hand results
# ----------------------------------------------------------------------


def test_net_totals_by_hand():
    capacitors = matched_caps.read_capacitors(CASE)
    assert len(capacitors) == 9
    assert matched_caps.net_total(capacitors, "da") == pytest.approx(2.0e-15, rel=1e-9)
    assert matched_caps.net_total(capacitors, "db") == pytest.approx(2.2e-15, rel=1e-9)
    assert matched_caps.net_total(capacitors, "ga") == pytest.approx(0.9e-15, rel=1e-9)
    assert matched_caps.net_total(capacitors, "gb") == pytest.approx(1.0e-15, rel=1e-9)


def test_imbalance_by_hand():
    capacitors = matched_caps.read_capacitors(CASE)
    assert matched_caps.imbalance(capacitors, "da", "db") == pytest.approx(9.5238, abs=1e-4)
    assert matched_caps.imbalance(capacitors, "ga", "gb") == pytest.approx(10.5263, abs=1e-4)


@pytest.mark.parametrize("first, second", [("da", "db"), ("db", "da")])
def test_both_orders_in_the_pair(first, second):
    capacitors = matched_caps.read_capacitors(CASE)
    assert matched_caps.imbalance(capacitors, first, second) == pytest.approx(DRAIN_PCT, rel=1e-9)


def test_nets_swapped_in_the_netlist(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(swapped(case_text(), "db", "da"), encoding="utf-8")
    capacitors = matched_caps.read_capacitors(str(path))
    assert matched_caps.net_total(capacitors, "da") == pytest.approx(2.2e-15, rel=1e-9)
    assert matched_caps.imbalance(capacitors, "da", "db") == pytest.approx(DRAIN_PCT, rel=1e-9)


def test_command_prints_each_pair():
    result = run("--netlist", CASE, "--pair", "drain=da,db", "--pair", "gate=ga,gb")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["drain_pct = 9.524", "gate_pct = 10.53"]


def test_command_swapped_netlist(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(swapped(case_text(), "db", "da"), encoding="utf-8")
    for pair in ("drain=da,db", "drain=db,da"):
        result = run("--netlist", str(path), "--pair", pair)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip() == "drain_pct = 9.524"


def test_command_reads_signoff_netlist():
    result = run("--pair", "drain=da,db", netlist=CASE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "drain_pct = 9.524"


# ----------------------------------------------------------------------
# Values and net pieces
# ----------------------------------------------------------------------


@pytest.mark.parametrize("text", ["2f", "2fF", "2F", "0.002p", "2e-15", "2E-15", "2000a",
                                  "0.000002n", ".002p", "+2f"])
def test_scale_suffixes(text):
    assert matched_caps.value(text) == pytest.approx(2e-15, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2fF", "0.0012p", "1.2e-15", "1200a"])
def test_suffix_in_netlist(tmp_path, text):
    path = variant(tmp_path, "suffix.spice", "b    1.2f", f"b    {text}")
    result = run("--netlist", path, "--pair", "drain=da,db")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "drain_pct = 9.524"


def test_split_pieces_count_toward_their_net(tmp_path):
    # Cw3 moved to the piece da__1 behind a split resistor: da stays 2.0 fF
    path = variant(tmp_path, "split.spice", "Cw3   da        s    0.5f",
                   "Rw0   da        da__1  12.5\nCw3   da__1     s    0.5f")
    capacitors = matched_caps.read_capacitors(path)
    assert matched_caps.net_total(capacitors, "da") == pytest.approx(2.0e-15, rel=1e-9)
    result = run("--netlist", path, "--pair", "drain=da,db")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "drain_pct = 9.524"


def test_near_name_does_not_count():
    capacitors = matched_caps.read_capacitors(CASE)
    assert matched_caps.belongs("da__2", "da")
    assert not matched_caps.belongs("da_bias", "da")
    assert not matched_caps.belongs("dab", "da")
    assert matched_caps.net_total(capacitors, "da_bias") == pytest.approx(5e-15, rel=1e-9)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------


@pytest.mark.parametrize("pair", ["drain=da,dc", "drain=dc,da"])
def test_net_without_capacitor_fails(pair):
    result = run("--netlist", CASE, "--pair", pair)
    assert result.returncode == 1
    assert "'dc'" in result.stderr
    assert "drain_pct" not in result.stdout


@pytest.mark.parametrize("text", ["2x5", "1.2q", "2meg", "f", "1.2.3f", "--1f"])
def test_garbled_value_fails(tmp_path, text):
    path = variant(tmp_path, "garbled.spice", "b    1.2f", f"b    {text}")
    with pytest.raises(matched_caps.NetlistError, match="capacitor value"):
        matched_caps.read_capacitors(path)
    result = run("--netlist", path, "--pair", "drain=da,db")
    assert result.returncode == 1
    assert text in result.stderr
    assert result.stdout == ""


def test_capacitor_without_value_fails(tmp_path):
    path = variant(tmp_path, "novalue.spice", "Cw0   da        b    1.2f", "Cw0   da        b")
    result = run("--netlist", path, "--pair", "drain=da,db")
    assert result.returncode == 1
    assert "has no value" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run("--netlist", str(tmp_path / "absent.spice"), "--pair", "drain=da,db")
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr


def test_missing_signoff_netlist_fails(tmp_path):
    result = run("--pair", "drain=da,db", netlist=str(tmp_path / "absent.spice"))
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    lines = [line for line in case_text().splitlines() if not line.startswith("Cw")]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    result = run("--netlist", str(path), "--pair", "drain=da,db")
    assert result.returncode == 1
    assert "holds no capacitor" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("", encoding="utf-8")
    result = run("--netlist", str(path), "--pair", "drain=da,db")
    assert result.returncode == 1


def test_no_netlist_exits_2():
    result = run("--pair", "drain=da,db")
    assert result.returncode == 2
    assert "SIGNOFF_NETLIST" in result.stderr


def test_empty_signoff_netlist_exits_2():
    result = run("--pair", "drain=da,db", netlist="")
    assert result.returncode == 2


@pytest.mark.parametrize("pair", ["drain=da", "da,db", "=da,db", "drain=,db", "drain=da,",
                                  "drain da,db"])
def test_malformed_pair_fails(pair):
    result = run("--netlist", CASE, "--pair", pair)
    assert result.returncode == 2
    assert "NAME=NET,NET" in result.stderr
    assert result.stdout == ""


def test_no_pair_fails():
    result = run("--netlist", CASE)
    assert result.returncode == 2
