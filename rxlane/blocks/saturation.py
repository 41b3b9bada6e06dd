"""Vds above saturation of the delay cell's tails at every delay code, in the cell's own fixture."""

import re

import numpy as np

from rxlane import spice
from rxlane.blocks import delay

CELL = "delay_cell"
TUNE_NET = "itune"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# The kit wraps each transistor in a subcircuit around one PSP instance, which names the saturation
# voltage vdss.
QUANTITIES = ("vds", "vdss")
MARKER = "tails_code"


def tails(netlist: str) -> list[tuple[str, str]]:
    """(instance, model) of every transistor of the delay cell whose gate is the tune net."""
    cells = spice.subcircuits(netlist)
    if CELL not in cells:
        raise spice.SimulationError(f"no subcircuit {CELL} in the netlist")
    found = [(element.name, element.model) for element in cells[CELL].elements
             if element.model in MOS_MODELS and len(element.nodes) == 4 and element.nodes[1] == TUNE_NET]
    if not found:
        raise ValueError(f"{CELL} has no transistor with its gate on {TUNE_NET}")
    return found


def probe(instance: str, model: str, quantity: str) -> str:
    return f"@n.xdut.{instance}.n{model}[{quantity}]"


def deck(vdd: float, codes: list[int], devices: list[tuple[str, str]]) -> str:
    """The delay fixture at DC, with the tails' operating point printed after each code."""
    steps = []
    for code in codes:
        alters = "".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}\n" for bit in range(5))
        prints = "".join(f"print {' '.join(probe(name, model, quantity) for quantity in QUANTITIES)}\n"
                         for name, model in devices)
        steps.append(f"{alters}op\necho {MARKER} {code}\n{prints}")
    sources = "vsp sp cm dc 0\nvsn sn cm dc 0\n"
    return (delay._fixture(vdd, codes[0]) + delay._unused_loads() + sources + ".control\n" + "".join(steps)
            + ".endc\n")


def parse(log: str, codes: list[int], devices: list[tuple[str, str]]) -> dict[int, dict[str, tuple[float, float]]]:
    """{code: {instance: (Vds, Vdsat)}} from the log of the deck, every value required."""
    blocks = re.split(rf"^{MARKER} (\d+)\s*$", log, flags=re.MULTILINE)
    found = {int(blocks[index]): blocks[index + 1] for index in range(1, len(blocks) - 1, 2)}
    table = {}
    for code in codes:
        if code not in found:
            raise ValueError(f"no operating point printed for delay code {code}")
        values = {name.lower(): value for name, value in
                  re.findall(r"^(@\S+)\s*=\s*(\S+)\s*$", found[code], re.MULTILINE)}
        row = {}
        for name, model in devices:
            pair = []
            for quantity in QUANTITIES:
                text = values.get(probe(name, model, quantity).lower())
                try:
                    number = float(text)
                except (TypeError, ValueError):
                    raise ValueError(f"code {code}: {quantity} of {name} missing or garbled ({text!r})") from None
                if not np.isfinite(number):
                    raise ValueError(f"code {code}: {quantity} of {name} is not finite")
                pair.append(number)
            row[name] = (pair[0], pair[1])
        table[code] = row
    return table


def worst_margin(table: dict[int, dict[str, tuple[float, float]]]) -> tuple[float, int, str]:
    """(|Vds| - |Vdsat| in V, code, instance) of the tail nearest to leaving saturation."""
    entries = [(abs(vds) - abs(vdsat), code, name)
               for code, row in table.items() for name, (vds, vdsat) in row.items()]
    if not entries:
        raise ValueError("no operating point to judge")
    margin, code, name = min(entries, key=lambda entry: entry[0])
    return float(margin), int(code), name


def characterise(corner: spice.Corner, codes=delay.CODES) -> dict:
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code > 31 for code in codes):
        raise ValueError(f"delay codes must lie in 0 to 31, got {codes}")
    devices = tails(spice.read_netlist(corner.netlist))
    folder = spice.run(corner, "delay_tails", deck(corner.vdd, codes, devices))
    table = parse((folder / "ngspice.log").read_text(), codes, devices)
    margin, code, name = worst_margin(table)
    return {"codes": codes, "tails": [name for name, _ in devices], "table": table,
            "margin_mv": margin * 1e3, "margin_code": code, "margin_device": name}


def main() -> None:
    """Least tail margin at locked or crossed corners: python3 -m rxlane.blocks.saturation CORNER..."""
    import sys

    from rxlane import crossed

    for name in sys.argv[1:] or ["tt", "slow", "fast"]:
        workdir = spice.ROOT / "build" / "work" / "tails" / name
        if name in crossed.CORNERS:
            corner = spice.Corner.crossed(name, *crossed.CORNERS[name], workdir)
        else:
            corner = spice.Corner.local(name, workdir)
        result = characterise(corner)
        print(f"{name:20s} {result['margin_mv']:6.1f} mV at code {result['margin_code']}, {result['margin_device']}")


if __name__ == "__main__":
    main()
