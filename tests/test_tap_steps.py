"""The tap_steps deck's measurement, run by ngspice on stand-in cells whose tap weight is known at every code."""

import re
import shutil
import subprocess

import pytest

from rxlane import spice

DECK = spice.ROOT / "benches" / "tap_steps.sp"

# Test stand-ins only, never part of the lane: a tap DAC whose wp - wn is the signed code (with a bit
# weight that can be changed), and a summer whose output is its tap 1 input times that weight.
STANDINS = """
.param vdd=1.2
.subckt tap_dac s m4 m3 m2 m1 m0 wp wn ibias vdd vss
bw wp wn v = (1 - 2 * v(s) / 1.2) * ({bit4} * v(m4) + 8 * v(m3) + 4 * v(m2) + 2 * v(m1) + {bit0} * v(m0)) / 1.2
rwn wn vss 1k
rbias ibias vss 10k
.ends tap_dac
.subckt summer x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n w1p w1n w2p w2n w3p w3n w4p w4n
+ outp outn ibias vdd vss
bp outp vss v = 0.6 + {sign} * 0.05 * (v(x1p) - v(x1n)) * (v(w1p) - v(w1n))
bn outn vss v = 0.6 - {sign} * 0.05 * (v(x1p) - v(x1n)) * (v(w1p) - v(w1n))
rbias ibias vss 10k
.ends summer
.subckt slicer inp inn refp refn ck q qb vdd vss
rq q vss 1k
rqb qb vss 1k
rref refp refn 1k
rck ck vss 1meg
.ends slicer
.subckt cparasitic a b c=1f
c1 a b {c}
.ends cparasitic
"""


def run_deck(tmp_path, bit4=16, bit0=1, sign=1):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    title, body = DECK.read_text().split("\n", 1)
    standins = STANDINS.replace("{bit4}", str(bit4)).replace("{bit0}", str(bit0)).replace("{sign}", str(sign))
    (tmp_path / "deck.sp").write_text(f"{title}\n{standins}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(step_m\w+_lsb) = ([-+0-9.e]+)", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def test_even_steps(tmp_path):
    result, figures = run_deck(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["step_min_lsb"] == pytest.approx(1, abs=1e-4)
    assert figures["step_max_lsb"] == pytest.approx(1, abs=1e-4)


def test_short_step_at_the_top_bit(tmp_path):
    # bit 4 weighs 15.5: 15 to 16 (and -16 to -15) rises by half a unit, against a mean of 61/62
    result, figures = run_deck(tmp_path, bit4=15.5)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["step_min_lsb"] == pytest.approx(0.5 * 62 / 61, abs=1e-4)
    assert figures["step_max_lsb"] == pytest.approx(62 / 61, abs=1e-4)


def test_long_and_short_steps_at_the_bottom_bit(tmp_path):
    # bit 0 weighs 1.25: even to odd magnitudes rise by 1.25 and odd to even by 0.75, mean 62.5/62
    result, figures = run_deck(tmp_path, bit0=1.25)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["step_min_lsb"] == pytest.approx(0.75 * 62 / 62.5, abs=1e-4)
    assert figures["step_max_lsb"] == pytest.approx(1.25 * 62 / 62.5, abs=1e-4)


def test_falling_weight_fails(tmp_path):
    result, figures = run_deck(tmp_path, sign=-1)
    assert result.returncode != 0
    assert "error: the tap weight does not rise" in result.stdout
    assert not figures
