"""Delay table of the CMOS inverters used in the clock buffers, the divider and the demultiplexers.

    python3 sizing/logic_delay.py [corner]     writes build/tables/logic_delay_<corner>.csv
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxlane import spice  # noqa: E402

LENGTH_UM = 0.13
Z_END_UM = 0.34
Z_SHARED_UM = 0.38
W_MIN_UM = 0.15

RATIOS = [1.0, 1.5, 2.0, 2.5, 3.0]
FANOUTS = [1, 2, 4, 6, 8]
UNIT_NMOS_UM = 1.0
PAIR_LENGTHS_UM = [0.13, 0.26, 0.4, 0.5]

# Loads of one clock phase in the lane: two StrongARM clock inputs, 150 um of wire, and the local
# clock inverters of the flops and latches on it (16 shift flops, 4 lockup latches and 2 retiming
# flops on ck0, 2 retiming flops and the divider on ck180), near 1 fF per um of gate.
CLOCK_LOADS_FF = {"ck0": 2 * 15 + 30 + 21, "ck180": 2 * 15 + 30 + 3}
CHAINS = {
    "2 stages": [(1.5, 3.0), (5.0, 10.0)],
    "2 stages, large": [(2.0, 4.0), (7.0, 14.0)],
    "2 stages, larger": [(2.5, 5.0), (9.0, 18.0)],
    "4 stages": [(0.4, 0.8), (1.0, 2.0), (2.5, 5.0), (6.0, 12.0)],
}


def junctions(width_um: float, fingers: int) -> str:
    """Source and drain junctions from the kit model's own expressions (areas in um^2 as p, perimeters in um)."""
    finger = max(width_um / fingers, W_MIN_UM)
    if fingers % 2:
        area = finger * (Z_END_UM + (fingers - 1) / 2 * Z_SHARED_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z_END_UM + (fingers - 1) / 2 * Z_SHARED_UM)
        source, drain = (area, perimeter), (area, perimeter)
    else:
        source = (finger * (2 * Z_END_UM + max(0, (fingers - 2) / 2) * Z_SHARED_UM),
                  2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z_END_UM + max(fingers - 2, 0) / 2 * Z_SHARED_UM))
        drain = (finger * Z_SHARED_UM / 2 * fingers, (finger + Z_SHARED_UM) * fingers)
    return (f"as={source[0]:.4g}p ad={drain[0]:.4g}p ps={source[1]:.4g}u pd={drain[1]:.4g}u")


def fingers_for(width_um: float) -> int:
    """Fingers of at most 2 um, an even count above one so that the drain is shared."""
    count = math.ceil(width_um / 2.0)
    return count if count == 1 else count + count % 2


def mos(name: str, drain: str, gate: str, source: str, bulk: str, kind: str, width_um: float,
        fingers: int | None = None, length_um: float = LENGTH_UM) -> str:
    fingers = fingers or fingers_for(width_um)
    return (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width_um:g}u l={length_um:g}u "
            f"ng={fingers} {junctions(width_um, fingers)}")


def inverter(name: str, node_in: str, node_out: str, nmos_um: float, pmos_um: float,
             length_um: float = LENGTH_UM) -> str:
    return (mos(f"{name}n", node_out, node_in, "0", "0", "nmos", nmos_um, length_um=length_um) + "\n"
            + mos(f"{name}p", node_out, node_in, "vdd", "vdd", "pmos", pmos_um, length_um=length_um) + "\n")


def timing(corner: spice.Corner, name: str, circuit: str, node_in: str, node_out: str,
           inverting: bool = True) -> dict[str, float]:
    """Delays (named by the output edge) and 20-80% edges, driven by a 1 GHz clock."""
    vdd = corner.vdd
    falls_on = "rise" if inverting else "fall"
    rises_on = "fall" if inverting else "rise"
    body = f"""
vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)
rclock clk ckin 50
{circuit}
.control
tran 1p 3n
meas tran tphl trig v({node_in}) val={vdd / 2} {falls_on}=2 targ v({node_out}) val={vdd / 2} fall=2
meas tran tplh trig v({node_in}) val={vdd / 2} {rises_on}=2 targ v({node_out}) val={vdd / 2} rise=2
meas tran tfall trig v({node_out}) val={0.8 * vdd} fall=2 targ v({node_out}) val={0.2 * vdd} fall=2
meas tran trise trig v({node_out}) val={0.2 * vdd} rise=2 targ v({node_out}) val={0.8 * vdd} rise=2
meas tran isupply avg i(vsupply) from=1n to=3n
.endc
"""
    folder = spice.run(corner, name, body)
    values = spice.measures(folder, ["tphl", "tplh", "tfall", "trise", "isupply"])
    return {key: value * 1e12 for key, value in values.items() if key != "isupply"} | {
        "supply_ua": -values["isupply"] * 1e6}


def sweep_ratio(corner: spice.Corner) -> list[str]:
    rows = []
    for ratio in RATIOS:
        pmos = ratio * UNIT_NMOS_UM
        circuit = (inverter("drive", "ckin", "a", UNIT_NMOS_UM, pmos) + inverter("dut", "a", "y", UNIT_NMOS_UM, pmos)
                   + inverter("load", "y", "z", 4 * UNIT_NMOS_UM, 4 * pmos)
                   + inverter("load2", "z", "w", 16 * UNIT_NMOS_UM, 16 * pmos))
        result = timing(corner, f"ratio_{ratio}", circuit, "a", "y")
        rows.append(_row("ratio", UNIT_NMOS_UM, pmos, 4, 0.0, result))
    return rows


def sweep_fanout(corner: spice.Corner, ratio: float) -> list[str]:
    rows = []
    pmos = ratio * UNIT_NMOS_UM
    for fanout in FANOUTS:
        circuit = (inverter("drive", "ckin", "a", UNIT_NMOS_UM, pmos) + inverter("dut", "a", "y", UNIT_NMOS_UM, pmos)
                   + inverter("load", "y", "z", fanout * UNIT_NMOS_UM, fanout * pmos)
                   + inverter("load2", "z", "w", 4 * fanout * UNIT_NMOS_UM, 4 * fanout * pmos))
        result = timing(corner, f"fanout_{fanout}", circuit, "a", "y")
        rows.append(_row("fanout", UNIT_NMOS_UM, pmos, fanout, 0.0, result))
    return rows


def sweep_delay_pairs(corner: spice.Corner) -> list[str]:
    """Minimum-width inverter pairs with longer channels, as hold-time delays in front of a flop."""
    rows = []
    for length in PAIR_LENGTHS_UM:
        circuit = (inverter("drive", "ckin", "a", 0.3, 0.6) + inverter("first", "a", "b", 0.15, 0.3, length)
                   + inverter("second", "b", "y", 0.15, 0.3, length) + inverter("load", "y", "z", 0.3, 0.45))
        result = timing(corner, f"pair_{length}", circuit, "a", "y", inverting=False)
        rows.append(_row(f"pair l={length:g}", 0.15, 0.3, 1, 0.0, result))
    return rows


def sweep_chains(corner: spice.Corner) -> list[str]:
    """Candidate clock buffers from a 50 ohm bench source into each phase's lane load."""
    rows = []
    for label, stages in CHAINS.items():
        for phase, load_ff in CLOCK_LOADS_FF.items():
            nodes = ["ckin"] + [f"n{k}" for k in range(1, len(stages))] + ["ck"]
            circuit = "".join(inverter(f"s{k}", nodes[k], nodes[k + 1], nmos, pmos)
                              for k, (nmos, pmos) in enumerate(stages))
            circuit += f"xload ck 0 cparasitic c={load_ff:g}f\n"
            result = timing(corner, f"chain_{len(stages)}_{stages[-1][0]:g}_{phase}", circuit, "clk", "ck",
                            inverting=False)
            nmos, pmos = stages[-1]
            rows.append(_row(f"chain {label} {phase}", nmos, pmos, 0, load_ff, result))
    return rows


def _row(sweep: str, nmos: float, pmos: float, fanout: int, load_ff: float, result: dict) -> str:
    return (f"{sweep},{nmos:g},{pmos:g},{fanout},{load_ff:g},{result['tphl']:.1f},{result['tplh']:.1f},"
            f"{result['tfall']:.1f},{result['trise']:.1f},{result['supply_ua']:.1f}")


def main() -> None:
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    out = Path("build/tables")
    corner = spice.Corner.local(name, out / f"logic_{name}", cells=[])
    rows = sweep_ratio(corner) + sweep_fanout(corner, 2.0) + sweep_delay_pairs(corner) + sweep_chains(corner)
    table = out / f"logic_delay_{name}.csv"
    table.write_text("sweep,wn_um,wp_um,fanout,load_ff,tphl_ps,tplh_ps,tfall_ps,trise_ps,supply_ua\n"
                     + "\n".join(rows) + "\n")
    print(table.read_text())


if __name__ == "__main__":
    main()
