"""Known answers for the circuit load on each pad."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from rxlane import bench, spice
from rxlane.blocks import padload

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * np.pi * padload.FREQ_HZ
ANALOG_CELLS = ["rx_term", "bias_gen", "delay_cell", "tap_dac", "summer", "thr_dac", "slicer"]

# Ideal 25 ohm halves to a held common mode, with the kit's ESD diodes on each pad
KNOWN_TERMINATION = """
.subckt rx_term padp padn x0p x0n vdd vss
rpa padp x0p 25
rpb x0p cm 25
rna padn x0n 25
rnb x0n cm 25
vcm cm vss 0.7
xesdpu vdd padp vss diodevdd_2kv
xesdpd vdd padp vss diodevss_2kv
xesdnu vdd padn vss diodevdd_2kv
xesdnd vdd padn vss diodevss_2kv
.ends rx_term
"""
# each delay cell's input and the summer's tap 0 input on x0, beside the 12 fF wire of rx_analog
INPUT_FF = {"delay_cell": ("inp", "inn", 50), "summer": ("x0p", "x0n", 30)}
X0_FF = 50 + 30 + 12


def stub(cell: str) -> str:
    """A cell with its ports tied to vss through 1 Gohm, and a known input capacitance where given."""
    ports = spice.subcircuits(spice.read_netlist(ROOT / "circuits" / f"{cell}.spice"))[cell].ports
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"rtie{index} {port} vss 1g" for index, port in enumerate(ports) if port != "vss"]
    if cell in INPUT_FF:
        positive, negative, value = INPUT_FF[cell]
        lines += [f"cinp {positive} vss {value}f", f"cinn {negative} vss {value}f"]
    return "\n".join(lines + [f".ends {cell}"]) + "\n"


def expected_load_ff(x0_ff: float) -> float:
    """25 ohm to x0, which holds x0_ff beside 25 ohm to the common mode."""
    admittance = 1 / (25 + 1 / (1 / 25 + 1j * OMEGA * x0_ff * 1e-15))
    return admittance.imag / OMEGA * 1e15


@pytest.fixture(scope="module")
def corner():
    return spice.Corner.local("tt", ROOT / "build" / "work" / "pad_load" / "tests", cells=["rx_term"])


def analog(corner):
    codes = bench.reset_codes()
    return bench.lane_instance(bench.code_pins(codes["taps"], codes["thresholds"], 16), corner.vdd)


def known(corner, termination=KNOWN_TERMINATION, name="known"):
    netlist = corner.workdir / f"{name}.spice"
    netlist.write_text(termination + "".join(stub(cell) for cell in ANALOG_CELLS[1:]))
    return replace(corner, netlist=netlist, workdir=corner.workdir / name)


def test_capacitance_of_a_known_admittance():
    voltage = 0.3 - 0.1j
    current = 1j * OMEGA * 150e-15 * voltage + voltage / 50
    assert padload.capacitance_ff(padload.FREQ_HZ, current, voltage) == pytest.approx(150, rel=1e-9)
    assert padload.capacitance_ff(padload.FREQ_HZ, -current, voltage) == pytest.approx(-150, rel=1e-9)


@pytest.mark.parametrize("current, voltage", [(1.0, 0.0), (np.nan, 1.0), (1.0, complex(np.inf, 0))])
def test_capacitance_without_a_voltage_fails(current, voltage):
    with pytest.raises(ValueError):
        padload.capacitance_ff(padload.FREQ_HZ, current, voltage)


def test_known_termination_load_per_side(corner):
    result = padload.characterise(known(corner), analog(corner))
    # about a quarter of x0's load, seen through the first 25 ohm half
    assert result["pad_load_ff"] == pytest.approx(expected_load_ff(X0_FF), rel=0.01)
    assert result["pad_load_ff"] == pytest.approx(X0_FF / 4, rel=0.05)
    assert result["pad_dc_v"] == pytest.approx(0.7, abs=1e-3)
    assert result["pad_total_ff"] == pytest.approx(padload.PAD_FF + result["pad_esd_ff"] + result["pad_load_ff"])


def test_kit_diodes_alone(corner):
    result = padload.characterise(known(corner), analog(corner))
    assert 5 < result["pad_esd_ff"] < 200


def test_termination_without_esd_diodes_fails(corner):
    bare = "".join(line + "\n" for line in KNOWN_TERMINATION.splitlines() if "diode" not in line)
    with pytest.raises(spice.SimulationError, match="ESD"):
        padload.characterise(known(corner, bare, "bare"), analog(corner))


def test_missing_termination_fails(corner):
    with pytest.raises(spice.SimulationError, match="rx_term"):
        padload.characterise(known(corner, "", "missing"), analog(corner))


def test_deck_drives_the_pads_in_antiphase_and_biases_the_diodes_at_the_pad():
    diodes = padload.esd_diodes(KNOWN_TERMINATION)
    deck = padload.pad_deck("* analog\n", diodes)
    assert "ipad padn padp dc 0 ac 1" in deck
    assert "alter vesd dc = $&pad_dc" in deck
    assert "xesd0 vdd esd 0 diodevdd_2kv" in deck and "xesd1 vdd esd 0 diodevss_2kv" in deck
    assert "padn" not in " ".join(line for line in deck.splitlines() if line.startswith("xesd"))
