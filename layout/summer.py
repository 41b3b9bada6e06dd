"""Summing node layout: five Gilbert taps into the TIA, drawn from the kit's PCells."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import kit
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PATCH_Y, PSD, TOPMETAL1, TOPVIA1,
                 VIA, VIA1, VIA2, VIA3, VIA4, snap)

# wiring (um)
TRACK = 0.30            # Metal2 track, Via1 and Via2 with 0.05 um on two sides (Mn.c1)
PITCH = 0.80
TRACK_END = 0.25
TRUNK = 0.30
STRIPE = 0.16
GATE_LINE = 0.26
HEAD = 0.30             # poly head round a 0.16 contact (Cnt.a, Cnt.d)
HEAD_GAP = 0.18         # active edge to the poly head (Gat.d, Cnt.e)
DEVICE_GAP = 0.60
RESISTOR_GAP = 1.00
ROW_GAP = 0.50
TIES = {"nmos": ("ptap1", "vss", 0.60), "pmos": ("ntap1", "vdd", 1.00)}    # ntap1 1 um high for NBL.a
WELL_MARGIN = 0.40
COLUMN_GAP = 2.00
SPINE_Y = 1.20          # sump this far above the centre line, sumn as far below
SPINE_GAP = 2.40        # centre line to the first row of every column
CAP_STACK = 2.60        # tap capacitor's plate to the stacks that join it to its trunks
CAP_CLEAR = 3.00        # R2 row to the compensation capacitor


class Mos(NamedTuple):
    fingers: str            # a letter per finger, left to right, naming the device that owns it
    devices: tuple
    drain_first: bool = False   # two lone fingers on one source stripe start on a drain


def mos(fingers: str, *devices: str, drain_first: bool = False) -> Mos:
    return Mos(fingers, devices, drain_first)


class Resistor(NamedTuple):
    device: str             # standing, first end at the bottom


# floorplan
# Trunk tables give each trunk's x from its column's centre line, two pitches round either side of a pair.
# A row is its tie, its pieces from left to right, its source and drain tracks from the tie up, and its
# gate tracks above the devices, where "-" leaves a slot empty between the two sides of a pair. Rows run
# from the spine outward. {t} stands for the tap's index and {s} for the TIA's half (p or n).

LOW_P = mos("A" * 8, "xtap{t}.xlowp")
LOW_N = mos("A" * 8, "xtap{t}.xlown")
TAILS = mos("AABBBBAA" * 6, "xtap{t}.xtailp", "xtap{t}.xtailn")      # drains ABBA, half of each tail

GILBERT = [
    ("nmos", [mos("ABBA" * 8, "xtap{t}.xquad1", "xtap{t}.xquad4"), mos("ABBA" * 8, "xtap{t}.xquad2", "xtap{t}.xquad3")],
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
    ("pmos", [mos("A" * 24, "xtia.xm5{s}")], "sum{s}", "xtia.vbp"),
    ("pmos", [mos("A" * 30, "xtia.xm3{s}")], "xtia.m3{s}", "sum{s}"),
    ("pmos", [mos("A" * 30, "xtia.xm3{s}")], "xtia.m3{s}", "sum{s}"),
    ("", [Resistor("xtia.xr1{s}")], "sum{s}", "out{s}"),
    ("pmos", [mos("A" * 10, "xtia.xm3c{s}")], "xtia.m3{s} out{s}", "xtia.vbc"),
    ("nmos", [mos("AAAA", "xtia.xm4{s}")], "out{s}", "xtia.cmout"),
    ("", [Resistor("xtia.xr2{s}")], "out{s}", "xtia.cmout"),
]
TIA_TRUNKS = {"vdd": -3.5, "sum{s}": -2.5, "xtia.vbp": -1.5, "xtia.m3{s}": -0.5, "out{s}": 0.5, "xtia.vbc": 1.5,
              "vss": 2.5, "xtia.cmout": 3.5}

BIAS = [
    ("", [Resistor("xtia.xr3p"), Resistor("xtia.xr3n")], "sump - sumn", "xtia.cmsum"),
    ("nmos", [mos("A", "xtia.xcasn"), mos("A", "xtia.xotat"), mos("AB", "xtia.xotasum", "xtia.xotaref", drain_first=True),
              mos("AA", "xtia.xbiasn"), mos("A", "xtia.xrefn")],
     "xtia.vbc xtia.otas xtia.otad xtia.vbp ibias xtia.vref", "ibias xtia.cmsum xtia.vref"),
    ("pmos", [mos("A", "xtia.xrefp"), mos("A", "xtia.xcasp"), mos("AB", "xtia.xotadiode", "xtia.xotamir", drain_first=True)],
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
    offsets: dict[str, float]       # net, trunk x from the centre line
    capacitor: str
    trunks: dict[str, float] = field(default_factory=dict)     # net, local x
    x0: float = 0.0
    height: float = 0.0
    starts: list[float] = field(default_factory=list)
    tracks: list[tuple[str, float, float]] = field(default_factory=list)    # net, y, left end
    landings: dict[str, list[float]] = field(default_factory=dict)

    @property
    def frame(self) -> tuple:
        return self.x0 + (self.width if self.mirrored else 0), self.side * SPINE_GAP, -1 if self.mirrored else 1, self.side


def find(devices: dict[str, kit.Device], name: str) -> kit.Device:
    if name not in devices:
        raise SystemExit(f"{name}: drawn but not in the netlist")
    return devices[name]


def resolve(piece, fields: dict, devices: dict[str, kit.Device], drawn: dict[str, int]) -> Piece:
    """A piece's PCell and the net of each stripe and gate, from the netlist."""
    if isinstance(piece, Resistor):
        device = find(devices, piece.device.format(**fields))
        if device.nets[2] != "vss":
            raise SystemExit(f"{device.name}: body on {device.nets[2]}, drawn on vss")
        drawn[device.name] = drawn.get(device.name, 0) + 1
        request = kit.passive(device)
        return Piece(kit.variant_name(*request), request, [device.nets[0]], [device.nets[1]])
    owners = [find(devices, piece.devices[ord(letter) - ord("A")].format(**fields)) for letter in piece.fingers]
    first = owners[0]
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
        drawn[device.name] = drawn.get(device.name, 0) + 1
    request = kit.mos(first, len(owners))
    return Piece(kit.variant_name(*request), request, stripes, [device.nets[1] for device in owners])


def floorplan(devices: dict[str, kit.Device]) -> tuple[list[Column], dict[str, int]]:
    """The columns with their rows resolved against the netlist, and the fingers drawn of each device."""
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


def draw_row(drawing: kit.Drawing, column: Column, row: tuple, y: float) -> float:
    """One row from height y across its column, in the column's frame; returns the height above it."""
    tie, pieces, lower, upper = row
    variants = [drawing.variants[piece.variant] for piece in pieces]
    tie_kind, tie_net, tie_height = TIES.get(tie, ("", "", 0.0))
    column.starts.append(y)

    # pieces left to right, centred
    gaps = [RESISTOR_GAP if variant.kind == "rppd" else DEVICE_GAP for variant in variants]
    x = first_x = snap((column.width - row_width(variants)) / 2)
    origins, reach = [], {}
    for piece, variant, gap in zip(pieces, variants, gaps):
        origins.append(x)
        if variant.kind == "rppd":
            points = [x + (variant.pads[0][0] + variant.pads[0][2]) / 2] * 2
        else:
            points = [x + stripe for stripe in variant.stripes] + [x + (a + b) / 2 for a, b in variant.gates]
        for net, point in zip(piece.stripes + piece.gates, points):
            reach.setdefault(net, []).append(point)
        x += variant.width + gap
    last_x = x - gaps[-1]

    def track(net: str, y: float, x0: float, x1: float) -> None:
        drawing.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        (left, top), (right, _) = drawing.at(x0, y), drawing.at(x1, y)
        column.tracks.append((net, top, min(left, right)))

    def lay(nets: list[str], y: float, heights: dict[str, float]) -> float:
        for net in nets:
            if net != "-":
                heights[net] = y + TRACK / 2
                ends = reach[net] + ([column.trunks[net]] if net in column.trunks else [])
                track(net, heights[net], min(ends) - TRACK_END, max(ends) + TRACK_END)
            y += PITCH
        return y

    # tie under the tracks
    lower_y, upper_y = {}, {}
    if tie:
        drawing.place(kit.variant_name(*kit.tie(tie_kind, column.width, tie_height)), 0, y)
        lower_y[tie_net] = y + tie_height / 2
        track(tie_net, lower_y[tie_net], 0, column.width)
        for index in range(int((column.width - 0.8) / 2.0) + 1):
            drawing.square(VIA1, 0.4 + 2.0 * index, lower_y[tie_net], VIA)
        y += tie_height + ROW_GAP

    # source and drain tracks, over the active area where every device is tall enough
    tall = all(variant.kind != "rppd" and variant.height >= len(lower) * PITCH + 0.8 for variant in variants)
    if tall:
        base = y + 0.40
        lay(lower, base + 0.40, lower_y)
    else:
        y = lay(lower, y, lower_y)
        base = y + 0.40

    # devices and gate heads
    tops, heads = [], []
    for piece, variant, x in zip(pieces, variants, origins):
        if variant.kind == "rppd":
            bottom, top = variant.pads
            origin = base - bottom[1]
            centre = x + (bottom[0] + bottom[2]) / 2
            drawing.place(piece.variant, x, origin)
            drawing.box(METAL1, centre - GATE_LINE / 2, lower_y[piece.stripes[0]] - PATCH_Y / 2, centre + GATE_LINE / 2,
                        base + 0.05)
            drawing.via1(centre, lower_y[piece.stripes[0]])
            heads.append((centre, origin + top[3] - 0.05, piece.gates[0]))
            tops.append(origin + top[3])
            continue
        drawing.place(piece.variant, x, base)
        for net, stripe in zip(piece.stripes, variant.stripes):
            if net == tie_net or not tall:
                drawing.box(METAL1, x + stripe - STRIPE / 2, lower_y[net] - PATCH_Y / 2, x + stripe + STRIPE / 2, base)
            if net != tie_net:
                drawing.via1(x + stripe, lower_y[net])
        top = base + variant.height
        for net, (left, right) in zip(piece.gates, variant.gates):
            centre, half = x + (left + right) / 2, max(HEAD, right - left) / 2
            drawing.box(GATPOLY, x + left, top, x + right, top + HEAD_GAP)
            drawing.box(GATPOLY, centre - half, top + HEAD_GAP, centre + half, top + HEAD_GAP + HEAD)
            drawing.square(CONT, centre, top + HEAD_GAP + HEAD / 2, 0.16)
            heads.append((centre, top + HEAD_GAP + 0.02, net))
        tops.append(top + HEAD_GAP + HEAD)

    # gate tracks
    y = lay(upper, max(tops) + 0.50, upper_y)
    for centre, start, net in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper_y[net] + PATCH_Y / 2)
        drawing.via1(centre, upper_y[net])

    # One pSD covers the whole row, because the PCells' own leave gaps under 0.31 um (pSD.b).
    if tie == "pmos":
        drawing.box(PSD, first_x - 0.18, base - 0.30, last_x + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        drawing.box(NWELL, -WELL_MARGIN, lower_y["vdd"] - tie_height / 2 - WELL_MARGIN, column.width + WELL_MARGIN,
                    max(tops) + WELL_MARGIN)
    return y + ROW_GAP


def draw_tap_capacitor(drawing: kit.Drawing, column: Column, device: kit.Device) -> None:
    """The degeneration capacitor over the tails, its plates down to their trunks on the spine side."""
    variant = drawing.variants[kit.variant_name(*kit.passive(device))]
    top_net, bottom_net = device.nets[:2]
    if top_net not in column.trunks or bottom_net not in column.trunks:
        raise SystemExit(f"{device.name}: plates on {top_net} and {bottom_net}, which have no trunk in {column.name}")
    top_x, bottom_x = column.trunks[top_net], column.trunks[bottom_net]
    cap_x = snap((column.width - variant.width) / 2)
    cap_y = column.starts[TAP_CAP_ROW] + CAP_STACK + 0.6
    if cap_y + variant.height + 0.6 > column.height:
        raise SystemExit(f"{column.name}: {device.name} does not fit over the tails")
    stack_y = cap_y - CAP_STACK
    drawing.place(variant.cell, cap_x, cap_y)
    drawing.stack(bottom_x, stack_y, METAL3, METAL5, bottom_net)
    drawing.box(METAL5, bottom_x - 0.6, stack_y - 0.3, bottom_x + 0.6, cap_y)
    drawing.stack(top_x, stack_y, METAL3, TOPMETAL1, top_net)
    drawing.box(TOPMETAL1, top_x - 1.0, stack_y - 1.0, top_x + 1.0, cap_y + 2.0)
    for net in (top_net, bottom_net):
        column.landings.setdefault(net, []).append(drawing.at(0, stack_y)[1])


def build(output: Path) -> None:
    ports, devices = kit.read_devices(kit.CIRCUITS / "summer.spice", "summer")
    columns, drawn = floorplan(devices)
    kit.check_placed(devices, drawn)
    by_name = {column.name: column for column in columns}
    compensation = devices[COMPENSATION]
    if compensation.nets[:2] != ["xtia.vbp", "vdd"]:
        raise SystemExit(f"{COMPENSATION}: plates on {compensation.nets[:2]}, drawn for top vbp and bottom vdd")

    requests = [piece.request for column in columns for _, pieces, _, _ in column.rows for piece in pieces]
    requests += [kit.passive(devices[name]) for name in [column.capacitor for column in columns if column.capacitor]
                 + [COMPENSATION]]
    library, variants = kit.evaluate_pcells(requests)

    # A column is as wide as its table says, or as its widest row and 0.5 um a side, which the ties follow.
    for column in columns:
        rows = [row_width([variants[piece.variant] for piece in pieces]) + 1.0 for _, pieces, _, _ in column.rows]
        column.width = snap(max([column.width] + rows))
        column.trunks = {net: snap(column.width / 2 + offset) for net, offset in column.offsets.items()}
    ties, tie_variants = kit.evaluate_pcells([kit.tie(TIES[tie][0], column.width, TIES[tie][2])
                                              for column in columns for tie, *_ in column.rows if tie])
    for cell in ties.cells:
        library.add(cell)
    drawing = kit.Drawing("summer", library, variants | tie_variants)

    # columns left to right, the row above centred over the one below
    widths = {side: sum(column.width + COLUMN_GAP for column in columns if column.side == side) - COLUMN_GAP
              for side in (1, -1)}
    for side in (1, -1):
        x = (max(widths.values()) - widths[side]) / 2
        for column in [column for column in columns if column.side == side]:
            column.x0, x = snap(x), x + column.width + COLUMN_GAP

    # rows, each column from the spine outward, and the tap capacitors
    for column in columns:
        drawing.frame = column.frame
        y = 0.0
        for row in column.rows:
            y = draw_row(drawing, column, row, y)
        column.height = y
        if column.capacitor:
            draw_tap_capacitor(drawing, column, devices[column.capacitor])
    drawing.frame = (0.0, 0.0, 1, 1)
    trunks = {column.name: {net: snap(column.frame[0] + column.frame[2] * x) for net, x in column.trunks.items()}
              for column in columns}

    # compensation capacitor over R2, its outer edge just inside the TIA's far end
    halves = by_name["tia_p"], by_name["tia_n"]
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
    trunks["compensation"] = {"vdd": vdd_x, "xtia.vbp": vbp_x}
    for net, x, start in (("vdd", vdd_x, cap_y + variant.height), ("xtia.vbp", vbp_x, pad_y)):
        drawing.box(METAL5, x - 0.3, start - 0.3, x + 0.3, LINES[(-1, net)] + 0.3)
        drawing.square(VIA4, x, LINES[(-1, net)], VIA)

    # Metal4 lines: the spine across every summing-node trunk, and each other line across its net's trunks
    # on its side
    spine = [x for held in trunks.values() for net, x in held.items() if net in SPINE]
    for net, y in SPINE.items():
        drawing.box(METAL4, min(spine) - 0.6, y - TRACK / 2, max(spine) + 0.6, y + TRACK / 2, net)
    sides = {column.name: column.side for column in columns} | {"compensation": -1}
    spans = {}
    for (side, net), y in LINES.items():
        xs = [held[net] for name, held in trunks.items() if sides[name] == side and net in held]
        xs += [STRAPS[net]] if net in STRAPS else []
        spans[(side, net)] = left, right = min(xs) - 0.6, max(xs) + 0.6
        drawing.box(METAL4, left, y - TRACK / 2, right, y + TRACK / 2, net)
    for net, x in STRAPS.items():
        ends = LINES[(1, net)], LINES[(-1, net)]
        drawing.box(METAL5, x - 0.3, min(ends) - 0.3, x + 0.3, max(ends) + 0.3)
        for y in ends:
            drawing.square(VIA4, x, y, VIA)

    # Metal3 trunks from every track of their net to its landings and its line
    for column in columns:
        for net, x in trunks[column.name].items():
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

    # ports on their Metal4 line, else on their lowest track
    for net in ports:
        line = next(((side, net) for side in (1, -1) if (side, net) in LINES), None)
        if line:
            drawing.label(net, METAL4, spans[line][0] + 0.3, LINES[line])
            continue
        tracks = sorted((y, left) for column in columns for track_net, y, left in column.tracks if track_net == net)
        if not tracks:
            raise SystemExit(f"port {net} has no wire")
        drawing.label(net, METAL2, tracks[0][1] + 0.3, tracks[0][0])
    drawing.write(output)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        kit.plot(arguments.output, "summer", arguments.plot,
                 "summer: taps 0 to 2 above the spine,\ntap 3, TIA and tap 4 below it")


if __name__ == "__main__":
    main()
