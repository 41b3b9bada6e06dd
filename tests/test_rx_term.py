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

# Terminations with known values: 40 ohm and 100 fF per side, common mode at vdd / 2, and x0 after
# the first resistor of each side
KNOWN_TERMINATION = """
.subckt rx_term padp padn x0p x0n vdd vss
rpa padp x0p {pad_side}
rpb x0p cm {cm_side}
rna padn x0n {pad_side}
rnb x0n cm {cm_side}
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


def known_result(corner, pad_side, cm_side):
    name = f"known_{pad_side}_{cm_side}"
    netlist = corner.workdir / f"{name}.spice"
    netlist.write_text(KNOWN_TERMINATION.format(pad_side=pad_side, cm_side=cm_side))
    return front.characterise(replace(corner, netlist=netlist, workdir=corner.workdir / name))


@pytest.fixture(scope="module")
def known(corner):
    return known_result(corner, 20, 20)


@pytest.fixture(scope="module")
def near_pad(corner):
    return known_result(corner, 10, 30)


@pytest.fixture(scope="module")
def near_cm(corner):
    return known_result(corner, 30, 10)


def test_known_termination_per_side(known):
    assert known["termination_ohm"] == pytest.approx(40.0, rel=0.01)


def test_known_capacitance_per_side(known):
    assert known["rx_term_ff"] == pytest.approx(100.0, rel=0.03)


def test_known_common_mode(known):
    assert known["term_cm_v"] == pytest.approx(0.6, abs=0.002)


def test_known_x0_at_half_the_pad(known):
    assert known["x0_ratio"] == pytest.approx(0.5, abs=0.002)
    assert abs(known["x0_response"][0]) == pytest.approx(0.5 * abs(known["pad_response"][0]), rel=0.005)


def test_known_x0_load_seen_at_the_pad(known):
    # x0 sits behind half of each side, so the pad sees a quarter of its capacitance
    assert known["x0_load_at_pad_ff"] == pytest.approx(front.X0_LOAD_FF / 4, rel=0.03)


def test_x0_nearer_the_pad_carries_more_of_it(near_pad, near_cm):
    # 10 ohm on the pad side and 30 to the common mode put x0 at three quarters of the pad, and the pad
    # then sees (3/4)^2 of the x0 capacitance; the mirror image gives a quarter and (1/4)^2
    assert near_pad["x0_ratio"] == pytest.approx(0.75, abs=0.003)
    assert near_cm["x0_ratio"] == pytest.approx(0.25, abs=0.003)
    assert near_pad["x0_load_at_pad_ff"] == pytest.approx(front.X0_LOAD_FF * 9 / 16, rel=0.03)
    assert near_cm["x0_load_at_pad_ff"] == pytest.approx(front.X0_LOAD_FF / 16, rel=0.05)
    assert near_pad["termination_ohm"] == pytest.approx(40.0, rel=0.01)
    assert near_cm["termination_ohm"] == pytest.approx(40.0, rel=0.01)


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


def test_x0_carries_half_the_pad_signal(built):
    assert built["x0_ratio"] == pytest.approx(0.5, abs=0.005)
    assert built["x0_response"][0].real > 0.2


def test_circuits_on_x0_load_each_pad_by_about_a_quarter(built):
    assert built["x0_load_at_pad_ff"] == pytest.approx(front.X0_LOAD_FF / 4, rel=0.1)


def test_unknown_channel_fails(corner):
    with pytest.raises(ValueError):
        front.characterise(corner, "channel_99db")


def test_missing_cell_fails(corner, tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(spice.SimulationError):
        front.characterise(replace(corner, netlist=netlist, workdir=tmp_path))
