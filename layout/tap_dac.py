"""Tap DAC layout: the unit current-source array, the steering and sign switches, the replica diodes.

    python3 layout/tap_dac.py build/gds/tap_dac.gds [--plot doc/plots/tap_dac_layout.png]

Sizes come from circuits/tap_dac.spice, and rows, tracks and trunks are those of layout/summer.py.
Every PMOS on vbp and vdd is a finger of one unit array of two rows, dealt in drain pairs in a mirrored
order so that each weight's centroid is the array's. A row ends in a dummy whose gate and both stripes
are on one net, since LVS drops only such a device.
"""

import argparse
import sys
import tempfile
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import summer as kit  # noqa: E402  (PCells, rows, tracks and trunks of the summing node's script)
from summer import Column, Device, Placed, snap  # noqa: E402

CELL = "tap_dac"
ARRAY_ROWS = 2
UNIT_GATE = "vbp"
UNIT_SOURCE = "vdd"
LABEL = 0.30


# netlist

def tap_dac_cells() -> dict:
    return kit.spice.subcircuits(kit.spice.read_netlist(kit.CIRCUITS / f"{CELL}.spice"))


def tap_dac_devices(cells: dict | None = None) -> dict[str, Device]:
    devices = kit.flatten(cells or tap_dac_cells(), CELL)
    for device in devices:
        if device.m != 1:
            raise SystemExit(f"{device.name}: m={device.m}; draw the copies as devices of their own")
    return {device.name: device for device in devices}


# unit array

def unit_sources(devices: dict[str, Device]) -> list[Device]:
    """The PMOS devices on the unit gate and source, which must all have the unit's finger and length."""
    units = [device for device in devices.values()
             if device.model == "sg13_lv_pmos" and device.nets[1:3] == [UNIT_GATE, UNIT_SOURCE]]
    if not units:
        raise SystemExit(f"no PMOS on gate {UNIT_GATE} and source {UNIT_SOURCE}")
    first = units[0]
    for device in units:
        kit.check_bulk(device)
        if (device.l, device.finger) != (first.l, first.finger):
            raise SystemExit(f"{device.name} ({device.finger:g} um finger, l={device.l:g}) is not a unit of "
                             f"{first.name} ({first.finger:g} um, l={first.l:g})")
    return units


def spread(counts: dict[str, int]) -> list[str]:
    """The names, each as many times as its count, spread evenly: each slot goes to the name furthest
    behind its even share."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for slot in range(total):
        name = max(counts, key=lambda name: (counts[name] * (slot + 1) / total - placed[name], counts[name]))
        order.append(name)
        placed[name] += 1
    return order


def array_plan(units: dict[str, int]) -> list[tuple[str, list[str], str]]:
    """(left lone finger, drain pairs, right lone finger) of each array row, by device name ("" for none).

    Rows hold the same mirrored sequence of pairs. A device with an odd unit count has one lone finger;
    one whose pairs do not divide among the rows gives up a pair as two lone fingers at opposite
    corners. Lone fingers can stand only at row ends, where the dummy beside them is shorted to their
    drain.
    """
    rows = ARRAY_ROWS
    pairs, lone, split = {}, [], []
    for name, count in units.items():
        if count < 1:
            raise SystemExit(f"{name}: {count} units")
        pairs[name], odd = divmod(count, 2)
        if odd:
            lone.append(name)
        if pairs[name] % rows:
            pairs[name] -= 1
            split.append(name)
    if len(lone) + 2 * len(split) > 2 * rows:
        raise SystemExit(f"lone fingers of {sorted(lone + split + split)} do not fit the {2 * rows} row ends")

    row_pairs = {name: count // rows for name, count in pairs.items() if count}
    centre = [name for name, count in row_pairs.items() if count % 2]
    if len(centre) > 1:
        raise SystemExit(f"{sorted(centre)} each need the centre of a row")
    half = spread({name: count // 2 for name, count in row_pairs.items() if count // 2})
    sequence = half + centre + half[::-1]

    # corners: a split device on one diagonal, the lone fingers on the other
    corners = ["", "", "", ""]       # row 0 left, row 0 right, row 1 left, row 1 right
    for name in split:
        slot = next(index for index in (0, 1) if not corners[index] and not corners[3 - index])
        corners[slot] = corners[3 - slot] = name
    for name in lone:
        slot = next(index for index in (1, 2, 0, 3) if not corners[index])
        corners[slot] = name
    return [(corners[0], sequence, corners[1]), (corners[2], sequence, corners[3])]


def array_row(plan: tuple[str, list[str], str], by_name: dict[str, Device]) -> Placed:
    """One array row as a single PCell: a dummy, the left lone finger, the pairs, the right lone
    finger and a dummy. A dummy lies between two stripes of one net and takes that net on its gate."""
    left, sequence, right = plan
    drain = lambda name: by_name[name].nets[0]
    stripes, gates = [], []
    fingers: dict[str, int] = {}

    def finger(gate: str, stripe: str, name: str = "") -> None:
        gates.append(gate)
        stripes.append(stripe)
        if name:
            fingers[name] = fingers.get(name, 0) + 1

    outer = drain(left) if left else UNIT_SOURCE
    stripes.append(outer)
    finger(outer, outer)
    if left:
        finger(UNIT_GATE, UNIT_SOURCE, left)
    for name in sequence:
        finger(UNIT_GATE, drain(name), name)
        finger(UNIT_GATE, UNIT_SOURCE, name)
    if right:
        finger(UNIT_GATE, drain(right), right)
    outer = drain(right) if right else UNIT_SOURCE
    finger(outer, outer)

    unit = by_name[next(iter(by_name))]
    count = len(gates)
    return Placed("pmos", {"w": f"{unit.finger * count:.4g}u", "l": f"{unit.l:.4g}u", "ng": count},
                  stripes, gates, parts=list(fingers.items()))


def unit_array(devices: dict[str, Device]) -> list[Placed]:
    units = unit_sources(devices)
    by_name = {device.name: device for device in units}
    return [array_row(plan, by_name) for plan in array_plan({device.name: device.ng for device in units})]


def dummies(placed: Placed) -> int:
    """Fingers of a piece that belong to no device."""
    return len(placed.gates) - sum(count for _, count in placed.parts) if placed.kind in ("nmos", "pmos") else 0


# floorplan

def pairs_on_source(devices: dict[str, Device], names: list[str]) -> list[Placed]:
    """Devices two by two, each two on a shared source stripe."""
    d = lambda name: devices[name]
    return [piece for first, second in zip(names[0::2], names[1::2])
            for piece in kit.common_source([d(first), d(second)])]


def floorplan(devices: dict[str, Device]) -> list[Column]:
    """One column: the unit array at the foot, then a PMOS row of the steering switches, the sign
    switches and the code inverters' PMOS, and an NMOS row of the replica diodes and their resistor, the
    reference mirror and the code inverters' NMOS."""
    d = lambda name: devices[name]
    bits = [name[len("xon"):] for name in devices if name.startswith("xon")]
    steering = [piece for bit in bits for piece in kit.common_source([d(f"xon{bit}"), d(f"xoff{bit}")])]
    sign = kit.common_source([d("xplusp"), d("xplusn")]) + kit.common_source([d("xminusn"), d("xminusp")])
    inputs = ["s"] + [f"m{bit}" for bit in bits]
    inverters_p = pairs_on_source(devices, [f"xinvp_{name}" for name in inputs])
    inverters_n = pairs_on_source(devices, [f"xinvn_{name}" for name in inputs])
    reference = kit.common_source([d("xbiasn"), d("xmirn")])
    replica = kit.common_source([d("xrepp"), d("xrepn")])
    rows = [("pmos", [piece]) for piece in unit_array(devices)] + [
        ("pmos", sign[:1] + steering + inverters_p + sign[1:]),
        ("nmos", replica + [kit.resistor(d("xrrep"))] + reference + inverters_n),
    ]
    return [Column(CELL, rows)]


def check_drawn(devices: dict[str, Device], columns: list[Column]) -> None:
    """Every device of the netlist is drawn once, with all of its fingers."""
    kit.check_drawn(devices, columns)


# drawing

def build(output: Path) -> dict:
    """Draws the GDS; returns its size and the counts that the tests and the note use."""
    cells = tap_dac_cells()
    devices = tap_dac_devices(cells)
    columns = floorplan(devices)
    check_drawn(devices, columns)
    column = columns[0]
    ports = cells[CELL].ports
    pieces = [placed for _, row in column.rows for placed in row]

    requests = {placed.variant: (placed.kind, placed.params) for placed in pieces}
    with tempfile.TemporaryDirectory() as folder:
        library, variants = kit.evaluate_pcells(requests, Path(folder))
        trunks = kit.trunk_nets(column, set(ports))
        column.width = snap(max(max(kit.row_width(row, variants) for _, row in column.rows) + 1.0, kit.MIN_COLUMN,
                                sum(kit.trunk_steps(trunks)) + 4 * kit.TRUNK_PITCH))
        ties = {}
        for tie, _ in column.rows:
            if tie in ("nmos", "pmos"):
                name, kind, params = kit.tie_cell(tie, column.width)
                ties[name] = (kind, params)
        tie_library, _ = kit.evaluate_pcells(ties, Path(folder))
    for cell in tie_library.cells:
        library.add(cell)
    drawing = kit.Drawing(library, variants)
    drawing.top.name = CELL

    # rows
    kit.plan_trunks(column, set(ports))
    column.trunks = {net: snap(column.x(local)) for net, local in column.local_trunks.items()}
    drawing.frame = column
    y = 0.0
    for tie, row in column.rows:
        y = kit.draw_row(drawing, column, tie, row, y)
    column.height = y
    drawing.frame = None

    # trunks
    for net, x in column.trunks.items():
        ys = [track_y for track_net, track_y in column.tracks if track_net == net]
        if len(ys) < 2 and net not in ports:
            continue
        low, high = min(ys) - kit.TRACK / 2, max(ys) + kit.TRACK / 2
        drawing.box(kit.METAL3, x - kit.TRUNK / 2, low, x + kit.TRUNK / 2, max(high, low + 2 * LABEL), net)
        for track_y in ys:
            drawing.square(kit.VIA2, x, track_y, kit.VIA)

    # ports on their trunks, at the top end
    for net in ports:
        if net not in column.trunks:
            raise SystemExit(f"port {net} has no trunk")
        ys = [track_y for track_net, track_y in column.tracks if track_net == net]
        drawing.label(net, kit.METAL3, column.trunks[net], max(ys) - kit.TRACK / 2 + LABEL / 2, LABEL)

    kit.check_shorts(drawing.shapes)
    library.add(drawing.top)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    minimum, maximum = drawing.top.bounding_box()
    width, height = maximum[0] - minimum[0], maximum[1] - minimum[1]
    print(f"{output}: {width:.1f} x {height:.1f} um")
    return {"width_um": width, "height_um": height, "devices": len(devices), "ports": len(ports)}


def plot(gds: Path, png: Path) -> None:
    """The drawn layers of the top cell, flattened, as a small picture."""
    top = kit.top_cell(gds, CELL)
    layers = [(kit.NWELL, "#f0e0a0"), (kit.ACTIV, "#60b060"), (kit.GATPOLY, "#d04040"), (kit.METAL1, "#4060d0"),
              (kit.METAL2, "#a050c0"), (kit.METAL3, "#30a0a0"), (kit.RESISTOR, "#c04080")]
    minimum, maximum = top.bounding_box()
    aspect = (maximum[1] - minimum[1]) / (maximum[0] - minimum[0])
    kit.draw_png(top, png, layers, (4.2, min(4.2 * aspect + 0.8, 9.0)),
                 "tap_dac: unit array at the foot,\nswitches, inverters and replica above")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        plot(arguments.output, arguments.plot)


if __name__ == "__main__":
    main()
