"""Summing node layout: five Gilbert taps into the TIA, drawn from the kit's PCells."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import kit
from kit import (HEAD, HEAD_GAP, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PATCH_Y, PSD, TOPMETAL1, TOPVIA1,
                 VIA, VIA1, VIA2, VIA3, VIA4, snap)

# wiring (um)
TRACK = 0.30            # Metal2 track, Via1 and Via2 with 0.05 um on two sides (Mn.c1)
PITCH, TRACK_END, TRUNK, STRIPE, GATE_LINE = 0.80, 0.25, 0.30, 0.16, 0.26

# placement (um)
DEVICE_GAP, RESISTOR_GAP, ROW_GAP, WELL_MARGIN, COLUMN_GAP = 0.60, 1.00, 0.50, 0.40, 2.00
TIES = {"nmos": ("ptap1", "vss", 0.60), "pmos": ("ntap1", "vdd", 1.00)}    # ntap1 1 um high for NBL.a
SPINE_Y = 1.20          # sump this far above the centre line, sumn as far below
SPINE_GAP = 2.40        # centre line to the first row of every column
CAP_STACK = 2.60        # tap capacitor's plate to the stacks that join it to its trunks
CAP_CLEAR = 3.00        # R2 row to the compensation capacitor


class Mos(NamedTuple):
    fingers: str            # a letter per finger, left to right, naming the device that owns it
    devices: str            # the owning devices, A first
    drain_first: bool = False   # two lone fingers on one source stripe start on a drain


class Resistor(NamedTuple):
    device: str             # standing, first end at the bottom


# floorplan
# Trunk tables give each trunk's x from its column's centre line, two pitches round either side of a pair.
# A row is its tie, its pieces from left to right, its source and drain tracks from the tie up, and its
# gate tracks above the devices, where "-" leaves a slot empty between the two sides of a pair. Rows run
# from the spine outward. {t} stands for the tap's index and {s} for the TIA's half (p or n).

LOW_P, LOW_N = Mos("A" * 8, "xtap{t}.xlowp"), Mos("A" * 8, "xtap{t}.xlown")
TAILS = Mos("AABBBBAA" * 6, "xtap{t}.xtailp xtap{t}.xtailn")      # drains ABBA, half of each tail

GILBERT = [
    ("nmos", [Mos("ABBA" * 8, "xtap{t}.xquad1 xtap{t}.xquad4"), Mos("ABBA" * 8, "xtap{t}.xquad2 xtap{t}.xquad3")],
     "xtap{t}.ap sump - sumn xtap{t}.an", "w{t}p - w{t}n"),
    ("nmos", [LOW_P, LOW_N, LOW_P, LOW_N, LOW_P], "xtap{t}.sp xtap{t}.ap - xtap{t}.an xtap{t}.sn", "x{t}p - x{t}n"),
    ("nmos", [LOW_N, LOW_P, LOW_N, LOW_P, LOW_N], "xtap{t}.sn xtap{t}.an - xtap{t}.ap xtap{t}.sp", "x{t}n - x{t}p"),
    ("", [Resistor("xtap{t}.xrdeg")], "xtap{t}.sp", "xtap{t}.sn"),
    ("nmos", [TAILS], "xtap{t}.sp - xtap{t}.sn", "ibias"),
    ("nmos", [TAILS], "xtap{t}.sn - xtap{t}.sp", "ibias"),
]
GILBERT_TRUNKS = {"xtap{t}.ap": -8.5, "sump": -6.5, "xtap{t}.sp": -4.5, "x{t}p": -2.5, "vss": -0.5, "ibias": 0.5,
                  "x{t}n": 2.5, "xtap{t}.sn": 4.5, "sumn": 6.5, "xtap{t}.an": 8.5}
TAP_CAP_ROW = 4         # the degeneration capacitor lies over the tails

TIA = [
    ("pmos", [Mos("A" * 24, "xtia.xm5{s}")], "sum{s}", "xtia.vbp"),
    *[("pmos", [Mos("A" * 30, "xtia.xm3{s}")], "xtia.m3{s}", "sum{s}")] * 2,
    ("", [Resistor("xtia.xr1{s}")], "sum{s}", "out{s}"),
    ("pmos", [Mos("A" * 10, "xtia.xm3c{s}")], "xtia.m3{s} out{s}", "xtia.vbc"),
    ("nmos", [Mos("AAAA", "xtia.xm4{s}")], "out{s}", "xtia.cmout"),
    ("", [Resistor("xtia.xr2{s}")], "out{s}", "xtia.cmout"),
]
TIA_TRUNKS = {"vdd": -3.5, "sum{s}": -2.5, "xtia.vbp": -1.5, "xtia.m3{s}": -0.5, "out{s}": 0.5, "xtia.vbc": 1.5,
              "vss": 2.5, "xtia.cmout": 3.5}

BIAS = [
    ("", [Resistor("xtia.xr3p"), Resistor("xtia.xr3n")], "sump - sumn", "xtia.cmsum"),
    ("nmos", [Mos("A", "xtia.xcasn"), Mos("A", "xtia.xotat"), Mos("AB", "xtia.xotasum xtia.xotaref", drain_first=True),
              Mos("AA", "xtia.xbiasn"), Mos("A", "xtia.xrefn")],
     "xtia.vbc xtia.otas xtia.otad xtia.vbp ibias xtia.vref", "ibias xtia.cmsum xtia.vref"),
    ("pmos", [Mos("A", "xtia.xrefp"), Mos("A", "xtia.xcasp"), Mos("AB", "xtia.xotadiode xtia.xotamir", drain_first=True)],
     "xtia.vref xtia.vbc xtia.otad xtia.vbp", "xtia.vref xtia.vbc xtia.otad"),
]
BIAS_TRUNKS = {"sump": -5.5, "xtia.cmsum": -3.5, "vss": -2.5, "xtia.vbc": -1.5, "xtia.otad": -0.5, "xtia.vbp": 0.5,
               "ibias": 1.5, "xtia.vref": 2.5, "vdd": 3.5, "sumn": 5.5}

# Columns from left to right above the spine (side 1) and below it (side -1): name, rows, trunks, least
# width, capacitor over the tails, mirrored, fields. The TIA's n half is its p half mirrored round the bias.
ABOVE = [(f"tap{t}", GILBERT, GILBERT_TRUNKS, 34.84, "xtap{t}.xcdeg", False, {"t": t}) for t in range(3)]
BELOW = [("tap3", GILBERT, GILBERT_TRUNKS, 34.84, "xtap{t}.xcdeg", False, {"t": 3}),
         ("tia_p", TIA, TIA_TRUNKS, 16.6, "", False, {"s": "p"}),
         ("bias", BIAS, BIAS_TRUNKS, 15.0, "", False, {}),
         ("tia_n", TIA, TIA_TRUNKS, 16.6, "", True, {"s": "n"}),
         ("tap4", GILBERT, GILBERT_TRUNKS, 34.84, "xtap{t}.xcdeg", False, {"t": 4})]
COMPENSATION = "xtia.xccomp"        # over R2 between the TIA's halves, top plate vbp

# Metal4 lines of the nets that leave their columns, by side, each near the height of its own tracks. The
# spine's two lines, which join every summing-node trunk, are 2.4 um apart to cut their coupling.
SPINE = {"sump": SPINE_Y, "sumn": -SPINE_Y}
LINES = {(1, "vss"): 29.85, (1, "ibias"): 77.30, (-1, "xtia.vbp"): -13.85, (-1, "vdd"): -27.65,
         (-1, "vss"): -30.65, (-1, "xtia.vbc"): -59.25, (-1, "ibias"): -64.35, (-1, "xtia.cmout"): -70.00}
STRAPS = {"ibias": -1.5, "vss": -3.0}       # Metal5 at the left edge from one side's line to the other's


class Piece(NamedTuple):
    variant: str
    request: tuple
    stripes: list[str]      # every source and drain stripe, or a resistor's bottom end
    gates: list[str]        # every finger, or a resistor's top end


@dataclass
class Column:
    name: str
    side: int
    width: float
    mirrored: bool
    rows: list
    trunks: dict[str, float]        # net, x from the centre line until the width is known, then local x
    capacitor: str
    x0: float = 0.0
    height: float = 0.0
    starts: list[float] = field(default_factory=list)
    tracks: list[tuple[str, float, float]] = field(default_factory=list)    # net, y, left end
    landings: dict[str, list[float]] = field(default_factory=dict)


def resolve(piece, fields: dict, devices: dict[str, kit.Device], drawn: dict[str, int]) -> Piece:
    resistor = isinstance(piece, Resistor)
    names = [piece.device] if resistor else [piece.devices.split()[ord(letter) - ord("A")] for letter in piece.fingers]
    owners = []
    for name in names:
        name = name.format(**fields)
        if name not in devices:
            raise SystemExit(f"{name}: drawn but not in the netlist")
        owners.append(devices[name])
        drawn[name] = drawn.get(name, 0) + 1
    first = owners[0]
    if resistor:
        kit.check_bulk(first)
        request = kit.passive(first)
        return Piece(kit.variant_name(*request), request, [first.nets[0]], [first.nets[1]])
    stripes = [""] * (len(owners) + 1)
    for index, device in enumerate(owners):
        kit.check_bulk(device)
        if (device.model, device.l, device.finger) != (first.model, first.l, first.finger):
            raise SystemExit(f"{device.name} and {first.name} share a PCell but differ in kind, length or finger")
        drain, _, source = device.nets[:3]
        left, right = (source, drain) if (index % 2 == 0) != piece.drain_first else (drain, source)
        for stripe, net in ((index, left), (index + 1, right)):
            if stripes[stripe] not in ("", net):
                raise SystemExit(f"{device.name}: finger {index} puts {net} on a stripe of {stripes[stripe]}")
            stripes[stripe] = net
    request = kit.mos(first, len(owners))
    return Piece(kit.variant_name(*request), request, stripes, [device.nets[1] for device in owners])


def floorplan(devices: dict[str, kit.Device]) -> tuple[list[Column], dict[str, int]]:
    columns, drawn = [], {}
    for side, group in ((1, ABOVE), (-1, BELOW)):
        for name, rows, trunks, width, capacitor, mirrored, fields in group:
            resolved = []
            for tie, pieces, lower, upper in rows:
                pieces = [resolve(piece, fields, devices, drawn) for piece in pieces]
                lower, upper = lower.format(**fields).split(), upper.format(**fields).split()
                stripes = {net for piece in pieces for net in piece.stripes} - {TIES.get(tie, ("", ""))[1]}
                gates = {net for piece in pieces for net in piece.gates}
                if stripes != set(lower) - {"-"} or gates != set(upper) - {"-"}:
                    raise SystemExit(f"{name}: a row's devices are on {sorted(stripes)} and gates {sorted(gates)}, "
                                     f"drawn on tracks {lower} and {upper}")
                resolved.append((tie, pieces, lower, upper))
            columns.append(Column(name, side, width, mirrored, resolved,
                                  {net.format(**fields): x for net, x in trunks.items()}, capacitor.format(**fields)))
    for name in [column.capacitor for column in columns if column.capacitor] + [COMPENSATION]:
        drawn[name] = drawn.get(name, 0) + 1
    return columns, drawn


def row_width(variants: list) -> float:
    return sum(variant.width for variant in variants) + sum(RESISTOR_GAP if variant.kind == "rppd" else DEVICE_GAP
                                                            for variant in variants[1:])


def draw_row(drawing: kit.Drawing, column: Column, row: tuple) -> None:
    tie, pieces, lower, upper = row
    variants = [drawing.variants[piece.variant] for piece in pieces]
    tie_kind, tie_net, tie_height = TIES.get(tie, ("", "", 0.0))
    y = column.height
    column.starts.append(y)

    def track(net: str, y: float, x0: float, x1: float) -> None:
        left, bottom, _, top = drawing.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        column.tracks.append((net, (bottom + top) / 2, left))

    # tie under the tracks
    lower_y = {}
    if tie:
        drawing.place(kit.variant_name(*kit.tie(tie_kind, column.width, tie_height)), 0, y)
        lower_y[tie_net] = y + tie_height / 2
        track(tie_net, lower_y[tie_net], 0, column.width)
        for index in range(int((column.width - 0.8) / 2.0) + 1):
            drawing.square(VIA1, 0.4 + 2.0 * index, lower_y[tie_net], VIA)
        y += tie_height + ROW_GAP

    # source and drain tracks over the active area where every device is tall enough, else under it
    tall = all(variant.kind != "rppd" and variant.height >= len(lower) * PITCH + 0.8 for variant in variants)
    start, base = (y + 0.80, y + 0.40) if tall else (y, y + len(lower) * PITCH + 0.40)
    lower_y |= {net: start + index * PITCH + TRACK / 2 for index, net in enumerate(lower) if net != "-"}

    # devices left to right, centred, with their gate heads and their stripes or lower ends down to the tracks
    span = row_width(variants)
    x = first = snap((column.width - span) / 2)
    tops, heads, reach = [], [], {}
    for piece, variant in zip(pieces, variants):
        if variant.kind == "rppd":
            bottom, top = variant.pads
            origin, stripes, width, foot = base - bottom[1], [(bottom[0] + bottom[2]) / 2], GATE_LINE, base + 0.05
            drawing.place(piece.variant, x, origin)
            heads.append((x + stripes[0], origin + top[3] - 0.05, piece.gates[0]))
            tops.append(origin + top[3])
        else:
            stripes, width, foot, top = variant.stripes, STRIPE, base, base + variant.height
            drawing.place(piece.variant, x, base)
            for net, (left, right) in zip(piece.gates, variant.gates):
                drawing.gate_head(x + left, x + right, top)
                heads.append((x + (left + right) / 2, top + HEAD_GAP + 0.02, net))
            tops.append(top + HEAD_GAP + HEAD)
        for net, stripe in zip(piece.stripes, stripes):
            reach.setdefault(net, []).append(x + stripe)
            if net == tie_net or not tall:
                drawing.box(METAL1, x + stripe - width / 2, lower_y[net] - PATCH_Y / 2, x + stripe + width / 2, foot)
            if net != tie_net:
                drawing.via1(x + stripe, lower_y[net])
        x += variant.width + (RESISTOR_GAP if variant.kind == "rppd" else DEVICE_GAP)

    # gate tracks above the devices
    upper_y = {net: max(tops) + 0.50 + index * PITCH + TRACK / 2 for index, net in enumerate(upper) if net != "-"}
    for centre, head_y, net in heads:
        reach.setdefault(net, []).append(centre)
        drawing.box(METAL1, centre - GATE_LINE / 2, head_y, centre + GATE_LINE / 2, upper_y[net] + PATCH_Y / 2)
        drawing.via1(centre, upper_y[net])

    # every track over its own net's devices and on to its trunk
    for nets, heights in ((lower, lower_y), (upper, upper_y)):
        for net in [net for net in nets if net != "-"]:
            ends = reach[net] + ([column.trunks[net]] if net in column.trunks else [])
            track(net, heights[net], min(ends) - TRACK_END, max(ends) + TRACK_END)

    # One pSD covers the whole row, because the PCells' own leave gaps under 0.31 um (pSD.b).
    if tie == "pmos":
        drawing.box(PSD, first - 0.18, base - 0.30, first + span + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        drawing.box(NWELL, -WELL_MARGIN, lower_y["vdd"] - tie_height / 2 - WELL_MARGIN, column.width + WELL_MARGIN,
                    max(tops) + WELL_MARGIN)
    column.height = max(tops) + 0.50 + len(upper) * PITCH + ROW_GAP


def build(output: Path) -> None:
    ports, devices = kit.read_devices(kit.CIRCUITS / "summer.spice", "summer")
    columns, drawn = floorplan(devices)
    kit.check_placed(devices, drawn)
    compensation = devices[COMPENSATION]
    if compensation.nets[:2] != ["xtia.vbp", "vdd"]:
        raise SystemExit(f"{COMPENSATION}: plates on {compensation.nets[:2]}, drawn for top vbp and bottom vdd")

    requests = [piece.request for column in columns for _, pieces, _, _ in column.rows for piece in pieces]
    passives = [kit.passive(devices[column.capacitor]) for column in columns if column.capacitor]
    library, variants = kit.evaluate_pcells(requests + passives + [kit.passive(compensation)])

    # A column is as wide as its table says, or as its widest row and 0.5 um a side, which the ties follow.
    for column in columns:
        rows = [row_width([variants[piece.variant] for piece in pieces]) + 1.0 for _, pieces, _, _ in column.rows]
        column.width = snap(max([column.width] + rows))
        column.trunks = {net: snap(column.width / 2 + offset) for net, offset in column.trunks.items()}
    ties, tie_variants = kit.evaluate_pcells([kit.tie(TIES[tie][0], column.width, TIES[tie][2])
                                              for column in columns for tie, *_ in column.rows if tie])
    library.add(*ties.cells)
    drawing = kit.Drawing("summer", library, variants | tie_variants)

    # columns left to right, the row above centred over the one below
    widths = {side: sum(column.width + COLUMN_GAP for column in columns if column.side == side) - COLUMN_GAP
              for side in (1, -1)}
    lefts = {side: (max(widths.values()) - width) / 2 for side, width in widths.items()}
    for column in columns:
        column.x0, lefts[column.side] = snap(lefts[column.side]), lefts[column.side] + column.width + COLUMN_GAP

    # rows, each column from the spine outward, and its trunks' x in the block
    trunks = []
    for column in columns:
        drawing.frame = (column.x0 + (column.width if column.mirrored else 0), column.side * SPINE_GAP,
                         -1 if column.mirrored else 1, column.side)
        for row in column.rows:
            draw_row(drawing, column, row)
        trunks.append((column.side, {net: snap(drawing.at(x, 0)[0]) for net, x in column.trunks.items()}))
        if not column.capacitor:
            continue

        # degeneration capacitor over the tails, its plates down to their trunks on the spine side
        device = devices[column.capacitor]
        variant = variants[kit.variant_name(*kit.passive(device))]
        top_net, bottom_net = device.nets[:2]
        if not {top_net, bottom_net} <= column.trunks.keys():
            raise SystemExit(f"{device.name}: plates on {top_net} and {bottom_net}, one with no trunk in {column.name}")
        top_x, bottom_x = column.trunks[top_net], column.trunks[bottom_net]
        cap_y = column.starts[TAP_CAP_ROW] + CAP_STACK + 0.6
        if cap_y + variant.height + 0.6 > column.height:
            raise SystemExit(f"{column.name}: {device.name} does not fit over the tails")
        stack_y = cap_y - CAP_STACK
        drawing.place(variant.cell, snap((column.width - variant.width) / 2), cap_y)
        drawing.stack(bottom_x, stack_y, METAL3, METAL5, bottom_net)
        drawing.box(METAL5, bottom_x - 0.6, stack_y - 0.3, bottom_x + 0.6, cap_y)
        drawing.stack(top_x, stack_y, METAL3, TOPMETAL1, top_net)
        drawing.box(TOPMETAL1, top_x - 1.0, stack_y - 1.0, top_x + 1.0, cap_y + 2.0)
        column.landings = {net: [drawing.at(0, stack_y)[1]] for net in (top_net, bottom_net)}
    drawing.frame = (0.0, 0.0, 1, 1)

    # compensation capacitor over R2, its outer edge just inside the TIA's far end
    halves = [column for column in columns if column.name in ("tia_p", "tia_n")]
    variant = variants[kit.variant_name(*kit.passive(compensation))]
    cap_x = snap((halves[0].x0 + halves[1].x0 + halves[1].width - variant.width) / 2)
    cap_y = -snap(SPINE_GAP + halves[0].height - 0.6)
    if -cap_y - variant.height < SPINE_GAP + halves[0].starts[-1] + CAP_CLEAR:
        raise SystemExit(f"{COMPENSATION} comes within {CAP_CLEAR} um of R2's row")
    drawing.place(variant.cell, cap_x, cap_y)
    vdd_x, vbp_x, pad_y = snap(cap_x + 1.0), snap(cap_x + variant.width + 2.6), snap(cap_y + variant.height - 1.0)
    drawing.box(TOPMETAL1, cap_x + variant.width - 2.0, pad_y - 1.0, vbp_x + 1.0, pad_y + 1.0)
    drawing.box(METAL5, vbp_x - 1.0, pad_y - 1.0, vbp_x + 1.0, pad_y + 1.0)
    drawing.square(TOPVIA1, vbp_x, pad_y, 0.42)
    trunks.append((-1, {"vdd": vdd_x, "xtia.vbp": vbp_x}))
    for net, x, start in (("vdd", vdd_x, cap_y + variant.height), ("xtia.vbp", vbp_x, pad_y)):
        drawing.box(METAL5, x - 0.3, start - 0.3, x + 0.3, LINES[(-1, net)] + 0.3)
        drawing.square(VIA4, x, LINES[(-1, net)], VIA)

    # Metal4 lines: the spine across every summing-node trunk, each other line across its net's trunks on its side
    spine = [x for _, held in trunks for net, x in held.items() if net in SPINE]
    for net, y in SPINE.items():
        drawing.box(METAL4, min(spine) - 0.6, y - TRACK / 2, max(spine) + 0.6, y + TRACK / 2, net)
    labels = {}
    for (side, net), y in LINES.items():
        xs = [held[net] for held_side, held in trunks if held_side == side and net in held]
        xs += [STRAPS[net]] if net in STRAPS else []
        drawing.box(METAL4, min(xs) - 0.6, y - TRACK / 2, max(xs) + 0.6, y + TRACK / 2, net)
        labels.setdefault(net, (METAL4, min(xs) - 0.3, y))
    for net, x in STRAPS.items():
        ends = LINES[(1, net)], LINES[(-1, net)]
        drawing.box(METAL5, x - 0.3, min(ends) - 0.3, x + 0.3, max(ends) + 0.3)
        for y in ends:
            drawing.square(VIA4, x, y, VIA)

    # Metal3 trunks from every track of their net to its landings and its line
    for column, (_, held) in zip(columns, trunks):
        for net, x in held.items():
            ys = [y for track_net, y, _ in column.tracks if track_net == net]
            line = SPINE.get(net, LINES.get((column.side, net)))
            ends = ys + column.landings.get(net, []) + ([line] if line is not None else [])
            if len(ends) < 2:
                raise SystemExit(f"{column.name}: the {net} trunk joins nothing")
            drawing.box(METAL3, x - TRUNK / 2, min(ends) - TRACK / 2, x + TRUNK / 2, max(ends) + TRACK / 2, net)
            for y in ys:
                drawing.square(VIA2, x, y, VIA)
            if line is not None:
                drawing.square(VIA3, x, line, VIA)

    # ports on the first Metal4 line of their net, else on their lowest track
    for net in ports:
        tracks = sorted((y, left) for column in columns for track_net, y, left in column.tracks if track_net == net)
        if net not in labels and not tracks:
            raise SystemExit(f"port {net} has no wire")
        drawing.label(net, *(labels.get(net) or (METAL2, tracks[0][1] + 0.3, tracks[0][0])))
    drawing.write(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        kit.plot(arguments.output, "summer", arguments.plot,
                 "summer: taps 0 to 2 above the spine,\ntap 3, TIA and tap 4 below it")
