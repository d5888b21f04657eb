# ----------------------------------------------------------------------
# test_rules.py    redpal.rules read back from the kit (DR-11, section 4.1)
# ----------------------------------------------------------------------
"""Every value of redpal.rules is read back from the kit.

* RULES from Magic's sky130A.tech (drc section), whose messages name the
  rules, and from the KLayout deck sky130A_mr.drc where it states the rule.
  A difference in either deck fails, and so does a rule found in neither.
* MASK from the cifoutput section of sky130A.tech (Magic's GDS writer).

Run with -rP to see, for every rule, the lines that matched.
"""

import os
import subprocess
import sys

import pytest

from redpal.rules import MASK, RULES

import rule_decks
from rule_decks import DeckError, check_rules, read_klayout_deck, read_magic_drc, read_magic_mask

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTS = os.path.dirname(os.path.abspath(__file__))


# ----------------------------------------------------------------------
# The kit's decks, read once
# ----------------------------------------------------------------------


@pytest.fixture(scope="module")
def kit():
    tech_path, deck_path = rule_decks.kit_paths()     # TechError naming PDK_ROOT if unset
    with open(tech_path, encoding="utf-8") as handle:
        tech = handle.read()
    with open(deck_path, encoding="utf-8") as handle:
        deck = handle.read()
    return {
        "tech": tech,
        "magic": read_magic_drc(tech, tech_path),
        "klayout": read_klayout_deck(deck, deck_path),
        "mask": read_magic_mask(tech, tech_path),
    }


@pytest.fixture(scope="module")
def verdicts(kit):
    return check_rules(RULES, kit["magic"], kit["klayout"])


def test_units_of_the_magic_deck(kit):
    """The drc sizes are in nm on this file: poly.1a reads 150."""
    nm_per_unit, nm_per_cif = rule_decks.units(kit["tech"].split("\n"))
    assert (nm_per_unit, nm_per_cif) == (1, 1)
    plain = [s for s in kit["magic"] if s.label == "poly.1a" and not s.thick_oxide]
    assert plain, "no low-voltage (poly.1a) line in the Magic deck"
    assert {s.value for s in plain} == {150}, [s.show() for s in plain]


@pytest.mark.parametrize("rule", sorted(RULES))
def test_rule_reads_back_from_the_kit(rule, verdicts):
    verdict = verdicts[rule]
    print(verdict.report())
    assert verdict.ok, verdict.report()


@pytest.mark.parametrize("key", sorted(MASK))
def test_mask_reads_back_from_magic_gds_writer(key, kit):
    statements = kit["mask"].get(key)
    assert statements, f"MASK['{key}'] has no reader in the cifoutput section"
    for statement in statements:
        print(f"{key}: ours {MASK[key]}, kit {statement.show()}")
        assert statement.value == MASK[key], (
            f"MASK['{key}'] is {MASK[key]} in redpal.rules but {statement.value} in "
            f"{statement.where()} ({statement.label}): {statement.text}")


# ----------------------------------------------------------------------
# The readers on small decks
# ----------------------------------------------------------------------

CIF = """cifoutput
style gdsii
 scalefactor 10 nanometers
 templayer extendNSDM baseNSDM
	bridge 380 380
 templayer extendPSDM basePSDM
	bridge 380 380
 layer NPC pc
	squares-grid 0 170 170
	grow 100
	bridge 270 270
style drc
 scalefactor 10 nanometers
 layer NPC pc
	grow 999
end
"""


def magic(tmp_path, drc_body, cif=CIF, drc_scale=10):
    """Write a small technology file and return its drc statements."""
    text = f"tech\n format 35\n sky130A\nend\n\n{cif}\ndrc\n style drc\n scalefactor {drc_scale}\n" \
           f"{drc_body}\nend\n"
    path = tmp_path / "small.tech"
    path.write_text(text)
    return read_magic_drc(path.read_text(), str(path))


def klayout(tmp_path, body):
    path = tmp_path / "small.drc"
    path.write_text(body)
    return read_klayout_deck(path.read_text(), str(path))


POLY = 'width allpoly,polyfill 150 "poly width < %d (poly.1a)"'
POLY_KL = 'poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")\n'


def test_tech_without_drc_section_raises(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text(f"tech\n sky130A\nend\n\n{CIF}\n")
    with pytest.raises(DeckError, match="no 'drc' section"):
        read_magic_drc(path.read_text(), str(path))


def test_tech_without_units_raises(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text(f"drc\n scalefactor 10\n {POLY}\nend\n")
    with pytest.raises(DeckError, match="cifoutput"):
        read_magic_drc(path.read_text(), str(path))


def test_unparsable_number_raises(tmp_path):
    with pytest.raises(DeckError, match=r"small.tech:\d+: 'width' needs a whole number.*15O"):
        magic(tmp_path, ' width allpoly,polyfill 15O "poly width < %d (poly.1a)"')


def test_unparsable_klayout_number_raises(tmp_path):
    with pytest.raises(DeckError, match=r"small.drc:1: not a number in um: '0.1S'"):
        klayout(tmp_path, 'poly.width(0.1S, euclidian).output("poly.1a", "poly.1a : w : 0.15um")\n')


def test_unknown_statement_raises(tmp_path):
    with pytest.raises(DeckError, match="unknown drc statement 'widht'"):
        magic(tmp_path, ' widht allpoly 150 "poly width < %d (poly.1a)"')


def test_units_follow_the_scalefactors(tmp_path):
    statements = magic(tmp_path, ' width allpoly,polyfill 15 "poly width < %d (poly.1a)"', drc_scale=1)
    assert statements[0].value == 150


def test_made_up_rule_is_found_in_neither_file(tmp_path):
    verdicts = check_rules({"poly.1a": 150, "zork.7q": 150},
                           magic(tmp_path, POLY), klayout(tmp_path, POLY_KL))
    assert verdicts["poly.1a"].ok, verdicts["poly.1a"].report()
    assert not verdicts["zork.7q"].ok
    assert "zork.7q (150) found in neither file" in verdicts["zork.7q"].failures


def test_one_step_difference_in_magic_is_a_mismatch(tmp_path):
    statements = magic(tmp_path, ' width allpoly,polyfill 155 "poly width < %d (poly.1a)"')
    verdict = check_rules({"poly.1a": 150}, statements, [])["poly.1a"]
    assert not verdict.ok
    (failure,) = verdict.failures
    assert "poly.1a is 150 in redpal.rules but 155 in the Magic deck, small.tech:" in failure
    assert "(poly.1a)" in failure


def test_one_step_difference_in_klayout_is_a_mismatch(tmp_path):
    deck = klayout(tmp_path, POLY_KL.replace("0.15", "0.155"))
    verdict = check_rules({"poly.1a": 150}, magic(tmp_path, POLY), deck)["poly.1a"]
    assert not verdict.ok
    assert verdict.magic_matched
    (failure,) = verdict.failures
    assert "poly.1a is 150 in redpal.rules but 155 in the KLayout deck, small.drc:1" in failure


def test_klayout_names_metals_m1_and_areas_in_um2(tmp_path):
    deck = klayout(tmp_path,
                   'm1.space(0.14, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.14um")\n'
                   'm1.with_area(0..0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um²")\n')
    verdicts = check_rules({"met1.2": 140, "met1.6": 83000}, [], deck)
    assert all(v.ok for v in verdicts.values()), [v.report() for v in verdicts.values()]


def test_klayout_core_only_check_is_not_compared(tmp_path):
    deck = klayout(tmp_path, 'm2.enclosing(via, 0.045, euclidian).output("m2.4_b", '
                             '"m2.4_B : min. m2 enclosure of via inside areaid:core : 0.045um")\n')
    verdict = check_rules({"met2.4": 55}, [], deck)["met2.4"]
    assert verdict.failures == ["met2.4 (55) named only by lines without a comparable size"]


VIA1 = """ width v1/m1 260 "Via1 width < %d (via.1a + 2 * via.4a)"
 spacing v1 v1 60 touching_ok "Via1 spacing < %d (via.2 - 2 * via.4a)"
"""
VIA1_KL = 'm1.enclosing(via, 0.055, euclidian).output("via.4a", "via.4a : m1 enclosure : 0.055um")\n'


def test_composites_resolve_with_the_other_rules(tmp_path):
    rules = {"via.1a": 150, "via.2": 170, "via.4a": 55}
    verdicts = check_rules(rules, magic(tmp_path, VIA1), klayout(tmp_path, VIA1_KL))
    assert all(v.ok for v in verdicts.values()), [v.report() for v in verdicts.values()]

    verdict = check_rules({**rules, "via.1a": 155}, magic(tmp_path, VIA1),
                          klayout(tmp_path, VIA1_KL))["via.1a"]
    assert verdict.failures[0].startswith("via.1a is 155 in redpal.rules but 150 in the Magic deck")


def test_composite_alone_does_not_confirm(tmp_path):
    """via.1a = 160 and via.4a = 50 also give 260: a composite needs its other rules confirmed."""
    verdicts = check_rules({"via.1a": 160, "via.4a": 50},
                           magic(tmp_path, VIA1.splitlines()[0]), [])
    for verdict in verdicts.values():
        assert verdict.failures == [f"{verdict.rule} ({verdict.ours}) matches only composite lines "
                                    "whose other rules are not confirmed"]


def test_psdm_counts_as_psd(tmp_path):
    body = """ spacing pc allpdifflv,allpdiffmv 235 touching_illegal "poly contact to P-diff < %d (licon.9 + psdm.5a)"
 edge4way (*ndiff)/a ~(*ndiff,*psd)/a 125 ~(*psd)/a (*psd)/a 125 "N-Diff to P-tap < %d (psd.5a)"
"""
    verdicts = check_rules({"licon.9": 110, "psd.5a": 125}, magic(tmp_path, body), [])
    assert all(v.ok for v in verdicts.values()), [v.report() for v in verdicts.values()]
    assert check_rules({"licon.9": 115, "psd.5a": 125}, magic(tmp_path, body), [])["licon.9"].failures


def test_surround_on_contact_type_subtracts_its_enclosure(tmp_path):
    body = """ width v2/m2 280 "via2 width < %d (via2.1a + 2 * via2.4)"
 surround v2/m3 *m3,rm3 25 absence_illegal "Metal3 overlap of via2 < %d (met3.4)"
"""
    deck = klayout(tmp_path, 'm2.enclosing(via2, 0.04, euclidian).output("via2.4", "via2.4 : x : 0.04um")\n'
                             'via2.width(0.2, euclidian).output("via2.1a_a", "via2.1a_a : x : 0.2um")\n')
    rules = {"via2.1a": 200, "via2.4": 40, "met3.4": 65}
    verdicts = check_rules(rules, magic(tmp_path, body), deck)
    assert all(v.ok for v in verdicts.values()), [v.report() for v in verdicts.values()]
    verdict = check_rules({**rules, "met3.4": 60}, magic(tmp_path, body), deck)["met3.4"]
    assert verdict.failures[0].startswith("met3.4 is 60 in redpal.rules but 65 in the Magic deck")


def test_thick_oxide_line_is_not_a_match(tmp_path):
    mv_only = ' width *mvnsd,*mvpsd 150 "MV Tap width < %d (diff/tap.1)"'
    verdict = check_rules({"diff/tap.1": 150}, magic(tmp_path, mv_only), [])["diff/tap.1"]
    assert verdict.failures == ["diff/tap.1 (150) named only by MV/HV (thick oxide) lines"]

    mv_typed = ' surround mvndc/a *mvndiff,mvnfet 40 absence_illegal "N-diff overlap of contact < %d (licon.5a)"'
    verdict = check_rules({"licon.5a": 40}, magic(tmp_path, mv_typed), [])["licon.5a"]
    assert not verdict.ok and verdict.thick_oxide_only

    both = ' width *ndiff,*pdiff 140 "Diffusion width < %d (diff/tap.1)"\n' + mv_only
    verdict = check_rules({"diff/tap.1": 150}, magic(tmp_path, both), [])["diff/tap.1"]
    assert verdict.failures[0].startswith("diff/tap.1 is 150 in redpal.rules but 140 in the Magic deck")


def test_special_device_line_is_not_a_match(tmp_path):
    """licon.11 is 50 for standard-cell gates only; the rule for other gates is 55."""
    body = """ spacing ndc,pdc nfet,pfet 55 touching_illegal "Diffusion contact to gate < %d (licon.11)"
 spacing ndc,pdc scnfet,scpfet 50 touching_illegal "Diffusion contact to standard cell gate < %d (licon.11)"
"""
    assert check_rules({"licon.11": 55}, magic(tmp_path, body), [])["licon.11"].ok
    verdict = check_rules({"licon.11": 50}, magic(tmp_path, body), [])["licon.11"]
    assert verdict.failures[0].startswith("licon.11 is 50 in redpal.rules but 55 in the Magic deck")
    verdict = check_rules({"licon.11": 50}, magic(tmp_path, body.splitlines()[1]), [])["licon.11"]
    assert verdict.failures == ["licon.11 (50) named only by standard-cell, SRAM or SONOS lines"]


def test_mask_reader(tmp_path):
    path = tmp_path / "small.tech"
    path.write_text(CIF)
    mask = read_magic_mask(path.read_text(), str(path))
    assert [s.value for s in mask["npc.enclosure"]] == [100]      # style gdsii, not style drc
    assert [s.value for s in mask["implant.bridge"]] == [380, 380]

    path.write_text(CIF.replace(" layer NPC pc\n\tsquares-grid 0 170 170\n\tgrow 100\n", ""))
    with pytest.raises(DeckError, match="has no 'layer NPC pc'"):
        read_magic_mask(path.read_text(), str(path))


# ----------------------------------------------------------------------
# A missing kit
# ----------------------------------------------------------------------


def run_python(code, environ):
    return subprocess.run([sys.executable, "-c", code], cwd=REPO, env=environ,
                          capture_output=True, text=True, timeout=120)


def without_pdk_root():
    return {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}


IMPORT_TECH = "import redpal.tech"
READ_DECKS = f"import sys; sys.path.insert(0, {TESTS!r}); import rule_decks; rule_decks.kit_paths()"


@pytest.mark.parametrize("code", [IMPORT_TECH, READ_DECKS], ids=["redpal.tech", "rule_decks"])
def test_unset_pdk_root_names_the_variable(code):
    result = run_python(code, without_pdk_root())
    assert result.returncode != 0
    assert "TechError: PDK_ROOT is not set" in result.stderr, result.stderr


@pytest.mark.parametrize("code", [IMPORT_TECH, READ_DECKS], ids=["redpal.tech", "rule_decks"])
def test_empty_pdk_root_names_the_variable(code, tmp_path):
    result = run_python(code, {**without_pdk_root(), "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert f"TechError: PDK_ROOT={tmp_path} holds no sky130A folder" in result.stderr, result.stderr


def test_kit_without_files_names_the_file(tmp_path):
    (tmp_path / "sky130A").mkdir()
    result = run_python(IMPORT_TECH, {**without_pdk_root(), "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert f"TechError: kit file missing: {tmp_path}/sky130A/" in result.stderr, result.stderr
