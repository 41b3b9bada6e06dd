"""Capacitance that the receiver's circuits put on each pad, from the pads' admittance in place."""

import numpy as np

from rxlane import spice

FREQ_HZ = 1e9
PAD_FF = 200
CLOCK_OHM = 50


def esd_diodes(netlist: str) -> list[spice.Element]:
    """The kit ESD diodes of rx_term on padp."""
    cells = spice.subcircuits(netlist)
    if "rx_term" not in cells:
        raise spice.SimulationError("the netlist has no subcircuit rx_term")
    term = cells["rx_term"]
    diodes = [element for element in term.elements
              if element.model.startswith(("diodevdd_", "diodevss_")) and "padp" in element.nodes]
    if not diodes:
        raise spice.SimulationError("rx_term has no kit ESD diode on padp")
    for element in diodes:
        unknown = set(element.nodes) - {"padp", "vdd", "vss"}
        if unknown:
            raise spice.SimulationError(f"rx_term: {element.name} also ties to {', '.join(sorted(unknown))}")
    return diodes


def pad_deck(analog: str, diodes: list[spice.Element], nodesets: str = "") -> str:
    """The analog path (rx_analog as xana, with its supply and codes) with the bench's pad capacitors,
    driven from a differential AC current of 1 A and no channel, the slicer clocks held low; beside it
    the ESD diodes alone at the pad's own DC level."""
    nodes = {"padp": "esd", "vdd": "vdd", "vss": "0"}
    copies = "".join(f"xesd{index} {' '.join(nodes[node] for node in element.nodes)} {element.model}\n"
                     for index, element in enumerate(diodes))
    return f"""
* pads and their drive
cpadp padp 0 {PAD_FF}f
cpadn padn 0 {PAD_FF}f
ipad padn padp dc 0 ac 1
* clocks held low
vck0 ck0s 0 0
rck0 ck0s ck0in {CLOCK_OHM}
vck180 ck180s 0 0
rck180 ck180s ck180in {CLOCK_OHM}
{analog}
{nodesets}
* the ESD diodes alone
vesd esd 0 dc 0.7 ac 1
{copies}
.control
op
let pad_dc = v(padp)
alter vesd dc = $&pad_dc
echo "pad_dc_v = $&pad_dc"
ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}
wrdata pad.txt v(padp) v(padn) i(vesd) v(esd)
.endc
"""


def capacitance_ff(freq_hz: float, current, voltage) -> float:
    """Capacitance (fF) from the current into a node and its voltage, both complex."""
    if not freq_hz > 0:
        raise ValueError(f"frequency {freq_hz!r} must be positive")
    if not (np.isfinite(current) and np.isfinite(voltage)) or voltage == 0:
        raise ValueError("no finite current and voltage at the node")
    return float((current / voltage).imag / (2 * np.pi * freq_hz) * 1e15)


def characterise(corner: spice.Corner, analog: str, point: dict | None = None) -> dict:
    """Capacitance per side at 1 GHz that the receiver's circuits put on each pad.

    The pads carry the bench's 200 fF each and are driven from a differential AC current I with no
    channel. Each side takes I at half the differential voltage, Y = I / V, and C = Im(Y) / omega.
    pad_load_ff is C less the 200 fF and less the kit's ESD diodes of one pad (pad_esd_ff), which are
    simulated on their own at the pad's DC level. What is left is the termination's resistors and
    everything on x0 as seen through the 25 ohm half. point, an operating point of the analog path
    (for example in the chain circuit), seeds the operating point.
    """
    netlist = spice.read_netlist(corner.netlist)
    guess = spice.nodesets({node: value for node, value in (point or {}).items() if node.startswith("xana.")})
    folder = spice.run(corner, "pad_load", pad_deck(analog, esd_diodes(netlist), guess))
    table = spice.read_table(folder / "pad.txt", 12)
    if table.shape[0] != 1 or not np.isclose(table[0, 0], FREQ_HZ, rtol=1e-6):
        raise spice.SimulationError(f"pad_load at {corner.name}: expected one point at {FREQ_HZ:g} Hz")
    pad_p, pad_n, source, esd = (table[0, 3 * k + 1] + 1j * table[0, 3 * k + 2] for k in range(4))
    level = spice.measures(folder, ["pad_dc_v"])["pad_dc_v"]
    try:
        total = capacitance_ff(FREQ_HZ, 1.0, (pad_p - pad_n) / 2)
        # the source's current flows out of the diodes, so its sign is turned
        diodes = capacitance_ff(FREQ_HZ, -source, esd)
    except ValueError as error:
        raise spice.SimulationError(f"pad_load at {corner.name}: {error}") from error
    return {"pad_total_ff": total, "pad_esd_ff": diodes, "pad_load_ff": total - PAD_FF - diodes,
            "pad_dc_v": level, "freq_hz": FREQ_HZ}
