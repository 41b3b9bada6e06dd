"""Tap DAC layout: the unit current-source array, the steering and sign switches, the replica diodes."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import HEAD, HEAD_GAP  # noqa: E402

CELL = "tap_dac"
NETLIST = kit.CIRCUITS / "tap_dac.spice"

# wiring (um)
TRACK = 0.30            # Metal2 track, Via1 and Via2 with 0.05 on two sides
TRACK_PITCH = 0.80
TRACK_END = 0.25        # Metal2 past the last via of a track
TRUNK = 0.30            # Metal3 trunk
TRUNK_PITCH = 1.00
STRIPE = 0.16           # Metal1 stripes of the PCells
GATE_LINE = 0.26        # Metal1 from a gate contact up to its track
DEVICE_GAP = 0.60
RESISTOR_GAP = 1.00
ROW_GAP = 0.50
EDGE = 0.50             # widest row to the side of the block
WELL_MARGIN = 0.40
TIES = {"ntap1": ("vdd", 1.00), "ptap1": ("vss", 0.60)}     # net and height; NBL.a wants the ntap1 1 um

# unit array: R the reference diode, P the 32-unit source, B the spare unit
UNIT_GATE = "vbp"
UNIT_SOURCE = "vdd"
UNITS = {"R": "xbiasp", "P": "xsrc32", "16": "xsrc16", "8": "xsrc8", "4": "xsrc4", "2": "xsrc2",
         "1": "xsrc1", "B": "xsrcbal"}

# Floorplan from the foot up, left to right. Pieces:
#   ("array", left, pairs, right)  unit fingers in one PCell, a lone finger and a dummy at each end
#   ("pairs", a, b, order)         two devices on one source, one letter of the order a drain pair
#   ("twins", a, b)                two single fingers on one source stripe between their drains
#   ("resistor", r)                standing, first end at the bottom
# Tracks are listed bottom up: source and drain tracks under the devices, gate tracks over them.
# Both array rows deal the same drain pairs, mirrored about the centre, so every weight of two units or
# more is centred in both directions. The 2-unit source has a single pair, so its two fingers stand alone
# at opposite corners, and the 1-unit source and the spare unit take the other two corners.
DEAL = "R P 16 R P 8 R P 16 R P 4 P R 16 P R 8 P R 16 P R"
ROWS = [
    ("ntap1", [("array", "2", DEAL, "1")],
     "d1 vbp plus d4 d3 d2 d0", "d1 vbp d0"),
    ("ntap1", [("array", "B", DEAL, "2")],
     "minus vbp plus d4 d3 d2 d1", "minus vbp d1"),
    ("ntap1", [("pairs", "xplusp", "xplusn", "ABBA" * 3), ("pairs", "xon4", "xoff4", "ABBA"),
               ("pairs", "xon3", "xoff3", "AB"), ("twins", "xon2", "xoff2"), ("twins", "xon1", "xoff1"),
               ("twins", "xon0", "xoff0"), ("twins", "xinvp_s", "xinvp_m4"), ("twins", "xinvp_m3", "xinvp_m2"),
               ("twins", "xinvp_m1", "xinvp_m0"), ("pairs", "xminusn", "xminusp", "ABBA" * 3)],
     "wp plus d4 minus d3 d2 d1 d0 sb mb4 mb3 mb2 mb1 mb0 wn", "s sb mb4 m4 mb3 m3 mb2 m2 mb1 m1 mb0 m0"),
    ("ptap1", [("pairs", "xrepp", "xrepn", "AB"), ("resistor", "xrrep"), ("twins", "xbiasn", "xmirn"),
               ("twins", "xinvn_s", "xinvn_m4"), ("twins", "xinvn_m3", "xinvn_m2"), ("twins", "xinvn_m1", "xinvn_m0")],
     "wp rep ibias vbp sb mb4 mb3 mb2 mb1 mb0 wn", "wp vss ibias s m4 m3 m2 m1 m0 wn"),
]

# Metal3 trunks one pitch apart, centred in the block. The free slots keep a pitch of space beside the
# outputs, which go to the quad gates of the summing node.
TRUNKS = "wp - vdd d1 vbp plus d4 d3 d2 d0 minus sb mb4 mb3 mb2 mb1 mb0 s m4 m3 m2 m1 m0 vss ibias - wn"


@dataclass
class Piece:
    kind: str
    params: dict
    stripes: list[str]          # net of each source and drain stripe, or a resistor's bottom and top end
    gates: list[str]
    parts: dict[str, int]       # device, fingers drawn here


# pieces from the netlist

def same_source(devices: list[kit.Device]) -> str:
    first = devices[0]
    for device in devices:
        kit.check_bulk(device)
        if (device.model, device.nets[2], device.l, device.finger) != (first.model, first.nets[2], first.l, first.finger):
            raise SystemExit(f"{device.name} and {first.name} differ in kind, source, length or finger")
    return first.nets[2]


def array_row(devices: dict[str, kit.Device], left: str, deal: str, right: str) -> Piece:
    keys = deal.split()
    units = [devices[UNITS[key]] for key in UNITS]
    same_source(units)
    for device in units:
        if device.nets[1:3] != [UNIT_GATE, UNIT_SOURCE]:
            raise SystemExit(f"{device.name}: gate {device.nets[1]} and source {device.nets[2]}, "
                             f"but the unit array is on {UNIT_GATE} and {UNIT_SOURCE}")
    drain = lambda key: devices[UNITS[key]].nets[0]

    # The dummy beyond a lone finger lies between two stripes of that finger's drain, with its gate on the
    # same net, so LVS drops it. A dummy gated by vdd would be a device from the drain to vdd.
    stripes = [drain(left), drain(left), UNIT_SOURCE]
    gates = [drain(left), UNIT_GATE]
    for key in keys:
        stripes += [drain(key), UNIT_SOURCE]
        gates += [UNIT_GATE, UNIT_GATE]
    stripes += [drain(right), drain(right)]
    gates += [UNIT_GATE, drain(right)]

    parts: dict[str, int] = {}
    for key, fingers in [(left, 1), (right, 1)] + [(key, 2) for key in keys]:
        parts[UNITS[key]] = parts.get(UNITS[key], 0) + fingers
    kind, params = kit.mos(units[0], len(gates))
    return Piece(kind, params, stripes, gates, parts)


def piece(devices: dict[str, kit.Device], entry: tuple) -> Piece:
    form, *names = entry
    if form == "array":
        return array_row(devices, *names)
    if form == "resistor":
        resistor = devices[names[0]]
        kit.check_bulk(resistor)
        return Piece(*kit.passive(resistor), resistor.nets[:2], [], {resistor.name: 1})
    if form == "pairs":
        order = names.pop()
        pair = [devices[name] for name in names]
        source = same_source(pair)
        stripes, gates = [source], []
        for letter in order:
            device = pair["AB".index(letter)]
            stripes += [device.nets[0], source]
            gates += [device.nets[1]] * 2
        parts = {device.name: 2 * order.count(letter) for device, letter in zip(pair, "AB")}
        return Piece(*kit.mos(pair[0], 2 * len(order)), stripes, gates, parts)
    if form == "twins":
        a, b = devices[names[0]], devices[names[1]]
        source = same_source([a, b])
        return Piece(*kit.mos(a, 2), [a.nets[0], source, b.nets[0]], [a.nets[1], b.nets[1]], {a.name: 1, b.name: 1})
    raise SystemExit(f"unknown piece {entry}")


def floorplan(devices: dict[str, kit.Device], rows=ROWS) -> list[list[Piece]]:
    """The pieces of every row; stops unless each device is drawn once with all its fingers."""
    pieces = [[piece(devices, entry) for entry in row[1]] for row in rows]
    drawn: dict[str, int] = {}
    for row in pieces:
        for placed in row:
            for name, fingers in placed.parts.items():
                drawn[name] = drawn.get(name, 0) + fingers
    kit.check_placed(devices, drawn)
    return pieces


def check_tracks(rows, pieces: list[list[Piece]], ports: list[str]) -> None:
    """Each row's track lists hold exactly the nets its pieces wire, and every net on two tracks or
    more, and every port, has a trunk."""
    trunks = set(TRUNKS.split()) - {"-"}
    seen: dict[str, int] = {}
    for (tie, _, below, above), row in zip(rows, pieces):
        tie_net = TIES[tie][0]
        wanted_below = {net for placed in row for net in
                        (placed.stripes[:1] if placed.kind == "rppd" else placed.stripes)} - {tie_net}
        wanted_above = {net for placed in row for net in (placed.stripes[1:] if placed.kind == "rppd" else placed.gates)}
        for listed, wanted, where in ((below, wanted_below, "source and drain"), (above, wanted_above, "gate")):
            if set(listed.split()) != wanted:
                raise SystemExit(f"row on {tie}: {where} tracks {sorted(set(listed.split()))} "
                                 f"but the devices wire {sorted(wanted)}")
        for net in [tie_net] + below.split() + above.split():
            seen[net] = seen.get(net, 0) + 1
    loose = sorted(net for net, count in seen.items() if count > 1 and net not in trunks)
    missing = sorted(set(ports) - trunks)
    if loose or missing:
        raise SystemExit(f"no trunk for {loose + missing}")
    idle = sorted(trunks - set(seen))
    if idle:
        raise SystemExit(f"trunks without a track: {idle}")


# drawing

def row_width(row: list[Piece], variants: dict[str, kit.Variant]) -> float:
    gaps = [RESISTOR_GAP if placed.kind == "rppd" else DEVICE_GAP for placed in row]
    return sum(variants[kit.variant_name(placed.kind, placed.params)].width for placed in row) + sum(gaps[:-1])


def lay_tracks(drawing: kit.Drawing, nets: str, y: float, spans: dict[str, list[float]],
               trunks: dict[str, float]) -> tuple[dict[str, float], float]:
    """Metal2 tracks one pitch apart from height y up, each over its own stripes or gates and on to its
    trunk. Returns the height of each and the height above the last."""
    heights = {}
    for net in nets.split():
        heights[net] = y + TRACK / 2
        xs = spans[net] + ([trunks[net]] if net in trunks else [])
        drawing.box(kit.METAL2, min(xs) - TRACK_END, y, max(xs) + TRACK_END, y + TRACK, net)
        y += TRACK_PITCH
    return heights, y


def draw_row(drawing: kit.Drawing, row: tuple, pieces: list[Piece], width: float, y: float,
             trunks: dict[str, float], tracks: list[tuple[str, float]]) -> float:
    """One row from height y: tie, source and drain tracks, devices, gate tracks. Returns the row's top."""
    tie, _, below, above = row
    tie_net, tie_height = TIES[tie]
    cells = [drawing.variants[kit.variant_name(placed.kind, placed.params)] for placed in pieces]

    # x of each piece and the stripes and gates of each net
    origins, spans = [], {}
    x = kit.snap((width - row_width(pieces, drawing.variants)) / 2)
    for placed, cell in zip(pieces, cells):
        origins.append(x)
        if placed.kind == "rppd":
            centre = x + (cell.pads[0][0] + cell.pads[0][2]) / 2
            for net in placed.stripes:
                spans.setdefault(net, []).append(centre)
            x += cell.width + RESISTOR_GAP
            continue
        for net, stripe in zip(placed.stripes, cell.stripes):
            spans.setdefault(net, []).append(x + stripe)
        for net, (left, right) in zip(placed.gates, cell.gates):
            spans.setdefault(net, []).append(x + (left + right) / 2)
        x += cell.width + DEVICE_GAP
    last_x = x - DEVICE_GAP

    # tie and its rail
    drawing.place(kit.variant_name(*kit.tie(tie, width, tie_height)), 0, y)
    rail = y + tie_height / 2
    drawing.box(kit.METAL2, 0, rail - TRACK / 2, width, rail + TRACK / 2, tie_net)
    for index in range(int((width - 0.8) / 2.0) + 1):
        drawing.square(kit.VIA1, 0.4 + 2.0 * index, rail, kit.VIA)
    tracks.append((tie_net, rail))

    # source and drain tracks under the devices
    lower, y = lay_tracks(drawing, below, y + tie_height + ROW_GAP, spans, trunks)
    lower[tie_net] = rail
    base = y + 0.40

    # devices and their gate heads
    tops, heads = [], []
    for placed, cell, x in zip(pieces, cells, origins):
        if placed.kind == "rppd":
            bottom, top = cell.pads
            origin = base - bottom[1]
            drawing.place(cell.cell, x, origin)
            centre = x + (bottom[0] + bottom[2]) / 2
            drawing.box(kit.METAL1, centre - GATE_LINE / 2, lower[placed.stripes[0]] - kit.PATCH_Y / 2,
                        centre + GATE_LINE / 2, base + 0.05)
            drawing.via1(centre, lower[placed.stripes[0]])
            heads.append((centre, origin + top[3] - 0.05, placed.stripes[1]))
            tops.append(origin + top[3])
            continue
        drawing.place(cell.cell, x, base)
        for net, stripe in zip(placed.stripes, cell.stripes):
            drawing.box(kit.METAL1, x + stripe - STRIPE / 2, lower[net] - kit.PATCH_Y / 2, x + stripe + STRIPE / 2, base)
            if net != tie_net:
                drawing.via1(x + stripe, lower[net])
        top = base + cell.height
        for net, (left, right) in zip(placed.gates, cell.gates):
            drawing.gate_head(x + left, x + right, top)
            heads.append((x + (left + right) / 2, top + HEAD_GAP + 0.02, net))
        tops.append(top + HEAD_GAP + HEAD)

    # gate tracks over the devices
    upper, y = lay_tracks(drawing, above, max(tops) + 0.50, spans, trunks)
    for centre, start, net in heads:
        drawing.box(kit.METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper[net] + kit.PATCH_Y / 2)
        drawing.via1(centre, upper[net])

    # One pSD over the row, because the PCells' own pSD would leave gaps under 0.31 um (pSD.b).
    if tie == "ntap1":
        drawing.box(kit.PSD, origins[0] - 0.18, base - 0.30, last_x + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        drawing.box(kit.NWELL, -WELL_MARGIN, rail - tie_height / 2 - WELL_MARGIN, width + WELL_MARGIN,
                    max(tops) + WELL_MARGIN)
    tracks += [(net, lower[net]) for net in below.split()] + [(net, upper[net]) for net in above.split()]
    return y + ROW_GAP


def build(output: Path) -> dict:
    """Draws the GDS; returns its size and counts."""
    ports, devices = kit.read_devices(NETLIST, CELL)
    pieces = floorplan(devices)
    check_tracks(ROWS, pieces, ports)

    requests = [(placed.kind, placed.params) for row in pieces for placed in row]
    library, variants = kit.evaluate_pcells(requests)
    width = kit.snap(max(row_width(row, variants) for row in pieces) + 2 * EDGE)
    ties = [kit.tie(tie, width, TIES[tie][1]) for tie in sorted({row[0] for row in ROWS})]
    tie_library, tie_variants = kit.evaluate_pcells(ties)
    for cell in tie_library.cells:
        library.add(cell)
    variants.update(tie_variants)
    drawing = kit.Drawing(CELL, library, variants)
    drawing.frame = (WELL_MARGIN, WELL_MARGIN, 1, 1)

    # rows
    slots = TRUNKS.split()
    first = (width - TRUNK_PITCH * (len(slots) - 1)) / 2
    trunks = {net: kit.snap(first + TRUNK_PITCH * index) for index, net in enumerate(slots) if net != "-"}
    tracks: list[tuple[str, float]] = []
    y = 0.0
    for row, row_pieces in zip(ROWS, pieces):
        y = draw_row(drawing, row, row_pieces, width, y, trunks, tracks)

    # trunks, and the ports at their top ends
    for net, x in trunks.items():
        heights = [height for track_net, height in tracks if track_net == net]
        low, high = min(heights) - TRACK / 2, max(heights) + TRACK / 2
        drawing.box(kit.METAL3, x - TRUNK / 2, low, x + TRUNK / 2, high, net)
        for height in heights:
            drawing.square(kit.VIA2, x, height, kit.VIA)
        if net in ports:
            drawing.label(net, kit.METAL3, x, max(heights))

    width, height = drawing.write(output)
    return {"width_um": width, "height_um": height, "devices": len(devices), "ports": len(ports)}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        kit.plot(arguments.output, CELL, arguments.plot,
                 "tap_dac: unit array at the foot,\nswitches, inverters and replica above")


if __name__ == "__main__":
    main()
