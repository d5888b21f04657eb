# ----------------------------------------------------------------------
# test_conv_deck.py   the conv bench's measurement on a known stand-in
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess

import pytest

from scripts import ROOT

DECK  = os.path.join(ROOT, "blocks", "mixer", "benches", "conv.sp")
LEVEL = -40.0

# A stand-in of mixer_core whose IF outputs are set sines at 100 kHz
STAND_IN = """
.subckt mixer_core rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+ if_i_p if_i_n if_q_p if_q_n iref vdd vss
bip if_i_p 0 v = {half_i} * cos(2 * pi * 100e3 * time + {phase_i})
bin if_i_n 0 v = -{half_i} * cos(2 * pi * 100e3 * time + {phase_i})
bqp if_q_p 0 v = {half_q} * cos(2 * pi * 100e3 * time + {phase_q})
bqn if_q_n 0 v = -{half_q} * cos(2 * pi * 100e3 * time + {phase_q})
rref iref 0 1k
.ends mixer_core
.param vdd=1.8
"""


def tone():
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (LEVEL / 10))


def run(tmp_path, gain_i, gain_q, phase_i, phase_q):
    """Run conv.sp on the stand-in; returns {name: [values]} and the exit code."""
    text = open(DECK, encoding="utf-8").read()
    assert f".param pin={LEVEL:g}" in text, "the test's tone level differs from the bench's"
    stand_in = STAND_IN.format(half_i=10 ** (gain_i / 20) * tone() / 2,
                               half_q=10 ** (gain_q / 20) * tone() / 2,
                               phase_i=math.radians(phase_i), phase_q=math.radians(phase_q))
    deck = text.replace("\n.end\n", "\n" + stand_in + ".end\n")
    (tmp_path / "conv.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "conv.sp"], cwd=str(tmp_path), capture_output=True,
                            text=True, timeout=600)
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found, result.returncode


# gain_i, gain_q, phase_i, phase_q (dB and degrees); the lead is phase_q - phase_i
CASES = [
    (20.0, 19.8, 0.0,    90.0),
    (19.8, 20.0, 0.0,    90.0),
    (18.1, 18.1, 30.0,  -60.0),
    (21.0, 21.0, -170.0, 9.0),
    (21.0, 21.0, 170.0, -9.0),
]


@pytest.mark.parametrize("gain_i, gain_q, phase_i, phase_q", CASES)
def test_conv_reads_the_set_gains_and_lead(tmp_path, gain_i, gain_q, phase_i, phase_q):
    found, code = run(tmp_path, gain_i, gain_q, phase_i, phase_q)
    assert code == 0
    assert found["gain_db"] == pytest.approx([gain_i, gain_q], abs=0.01)
    assert found["iq_imbalance_db"] == pytest.approx([abs(gain_i - gain_q)], abs=0.01)
    lead = (phase_q - phase_i + 180) % 360 - 180
    assert found["q_lead_deg"] == pytest.approx([lead], abs=0.1)


def test_gain_just_below_the_row_reads_below(tmp_path):
    found, _ = run(tmp_path, 17.95, 18.05, 0.0, 90.0)
    assert found["gain_db"][0] < 18 < found["gain_db"][1]


def test_dead_outputs_read_far_below_the_row(tmp_path):
    # A core whose outputs carry almost nothing must not read as a gain
    found, code = run(tmp_path, -200.0, -200.0, 0.0, 90.0)
    assert code != 0 or max(found.get("gain_db", [-math.inf])) < -100
