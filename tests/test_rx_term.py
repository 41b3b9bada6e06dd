"""rx_term and the front-end characterisation."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import spice  # noqa: E402
from rxlane.blocks import front  # noqa: E402

# A termination with known values: 40 ohm and 100 fF per side, common mode at vdd / 2
KNOWN_TERMINATION = """
.subckt rx_term padp padn x0p x0n vdd vss
rpa padp x0p 20
rpb x0p cm 20
rna padn x0n 20
rnb x0n cm 20
cp padp vss 100f
cn padn vss 100f
rtop vdd cm 5k
rbot cm vss 5k
ccm cm vss 10p
.ends rx_term
"""


@pytest.fixture(scope="module")
def corner():
    return spice.Corner.local("tt", ROOT / "build" / "work" / "rx_term" / "tests", cells=["rx_term"])


@pytest.fixture(scope="module")
def built(corner):
    return front.characterise(corner)


@pytest.fixture(scope="module")
def known(corner):
    netlist = corner.workdir / "known_term.spice"
    netlist.write_text(KNOWN_TERMINATION)
    return front.characterise(replace(corner, netlist=netlist, workdir=corner.workdir / "known"))


def test_known_termination_per_side(known):
    assert known["termination_ohm"] == pytest.approx(40.0, rel=0.01)


def test_known_capacitance_per_side(known):
    assert known["rx_term_ff"] == pytest.approx(100.0, rel=0.03)


def test_known_common_mode(known):
    assert known["term_cm_v"] == pytest.approx(0.6, abs=0.002)


def test_response_grid(built):
    assert len(built["freq_hz"]) == len(built["pad_response"]) == 2000
    assert np.allclose(np.diff(built["freq_hz"]), 10e6)
    assert built["freq_hz"][0] == pytest.approx(10e6)


def test_termination_is_50_ohm(built):
    assert built["termination_ohm"] == pytest.approx(50.0, abs=1.5)


def test_common_mode(built):
    assert built["term_cm_v"] == pytest.approx(0.70, abs=0.02)
    assert built["pad_cm_v"] == pytest.approx(0.70, abs=0.02)


def test_pad_loss_near_the_channel(built):
    assert built["pad_loss_db_1ghz"] == pytest.approx(14.0, abs=1.0)
    assert 20 <= built["rx_term_ff"] <= 100


def test_pads_are_in_phase_with_the_emf_at_low_frequency(built):
    assert built["pad_response"][0].real > 0.4


def test_unknown_channel_fails(corner):
    with pytest.raises(ValueError):
        front.characterise(corner, "channel_99db")


def test_missing_cell_fails(corner, tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(spice.SimulationError):
        front.characterise(replace(corner, netlist=netlist, workdir=tmp_path))
