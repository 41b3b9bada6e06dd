"""Slicer layout: two mirrored halves about the clock's trunk, the input pairs in common-centroid quads."""

import argparse
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import (HEAD, HEAD_GAP, METAL1, METAL2, METAL3, METAL4, NWELL, PATCH_Y, PSD, VIA, VIA1, VIA2, VIA3,  # noqa: E402
                 snap)

NETLIST = kit.CIRCUITS / "slicer.spice"
CELL = "slicer"

# wiring (um)
TRACK, TRACK_PITCH, TRACK_END = 0.30, 0.80, 0.25
TRUNK, TRUNK_PITCH, EDGE = 0.30, 0.80, 0.60
STRIPE, GATE_LINE = 0.16, 0.26
AXIS_CLEAR = 0.105      # half the Metal2 space, so a half-net and its image keep the space across the axis

# placement (um)
DEVICE_GAP, RESISTOR_GAP, AXIS_GAP, ROW_GAP = 0.60, 1.00, 0.60, 0.50
PTAP, NTAP = 0.60, 1.00
NMOS_TO_WELL, WELL_TO_PMOS, WELL_TO_PTAP, WELL_TO_NTAP, WELL_MARGIN = 0.80, 0.60, 0.60, 0.40, 0.40

# mirror images across the axis; every other net is its own image
IMAGES = {"inp": "inn", "refp": "refn", "q": "qb", "cn": "cp", "on": "op", "sin": "sinn", "srefn": "srefp", "dn": "dp",
          "latn": "latp", "setn": "setp", "setnb": "setpb"}
IMAGES |= {right: left for left, right in IMAGES.items()}


@dataclass
class Row:
    name: str
    tie: str                                    # nmos: substrate tie; mixed: NMOS round the axis, PMOS in wells outside
    pairs: list = field(default_factory=list)   # (left, right image) from the axis outward
    centre: str | tuple = ""                    # a device on the axis, or (left, right) of a pair on one source
    lower: str = ""                             # source and drain tracks from the bottom, by left half-net
    upper: str = ""                             # gate tracks (resistors: upper ends) from the bottom
    half: bool = False                          # each device with half its fingers, the rest in the twin row
    over: bool = False                          # source and drain tracks over the active area
    flipped: bool = False                       # drawn upside down


# floorplan from the bottom
# The paired resistors come second, so their upper ends lie right under the quads. The quad rows hold
# each input device half left and half right (A C | D B over B D | C A), so every pair shares its
# centroid, and the cascodes on their drains are halved the same way. The pair on the tail swaps its
# drains from one row to the next. The core and logic rows are drawn upside down, so the buffers' outputs
# lie on the core's top, right under the logic's gate tracks, and the core's clock gates face the tail.
ROWS = [
    Row("bias", "nmos", centre="xcasbiast", lower="vdd", upper="vcas"),
    Row("resistors", "nmos", [("xloadn", "xloadp"), ("xdegin", "xdeginn"), ("xdegrefn", "xdegrefp")],
        centre="xcasbiasb", lower="vdd vss", upper="srefn sin on vcas"),
    Row("quads_a", "nmos", [("xprerefn", "xprerefp"), ("xprein", "xpreinn"), ("xcasn", "xcasp")],
        lower="cn on sin srefn", upper="refn inp vcas", half=True),
    Row("quads_b", "nmos", [("xprerefp", "xprerefn"), ("xpreinn", "xprein"), ("xcasp", "xcasn"),
                            ("xcasdecap", "xcasdecap")], lower="cp op sinn srefp", upper="refp inn vcas", half=True),
    Row("tail", "nmos", centre="xtail", lower="tail", upper="ck", over=True),
    Row("pair_a", "nmos", centre=("xinn", "xinp"), lower="tail dp", upper="on", over=True),
    Row("pair_b", "nmos", centre=("xinp", "xinn"), lower="tail dn", upper="op", over=True),
    Row("core", "mixed", [("xnlatp", "xnlatn"), ("xbufpn", "xbufnn"), ("xplatp", "xplatn"), ("xrstlp", "xrstln"),
                          ("xbufpp", "xbufnp"), ("xrstdp", "xrstdn")],
        lower="vdd setp dp latp", upper="latp latn ck", flipped=True),
    Row("logic", "mixed", [("xkeepqbn", "xkeepqn"), ("xqdown", "xqbdown"), ("xinvpn", "xinvnn"), ("xinvpp", "xinvnp"),
                           ("xqbup", "xqup"), ("xkeepqbp", "xkeepqp")],
        lower="vdd q qb setpb", upper="setpb setp q", flipped=True),
]

# Metal3 trunks by slot from the axis, a left half-net at -x and its image at +x
TRUNK_SLOTS = ["ck", "tail cn q latn", "cp qb latp", "inp setp", "inn dn", "refn dp setpb", "refp", "sin", "sinn",
               "srefn", "srefp", "vcas", "on", "op", "vss", "vdd"]
TRUNKS = {}
for slot, nets in enumerate(TRUNK_SLOTS):
    x = slot * TRUNK_PITCH
    for net in nets.split():
        if IMAGES.get(net, net) == net:
            TRUNKS[(net, 0)] = [-x, x] if x else [0.0]
        else:
            TRUNKS[(net, -1)], TRUNKS[(IMAGES[net], 1)] = [-x], [x]

# Metal4 straps across the axis, by height above a row's bottom
STRAPS = {"cn": ("quads_a", 6.54), "cp": ("quads_a", 7.34), "sin": ("quads_a", 8.24), "sinn": ("quads_a", 9.14),
          "srefn": ("quads_a", 10.04), "srefp": ("quads_b", 0.26), "refn": ("quads_b", 2.54),
          "inp": ("quads_b", 3.44), "inn": ("quads_b", 4.34), "refp": ("quads_b", 5.24), "op": ("quads_b", 12.12),
          "on": ("tail", 0.44), "dn": ("pair_b", 2.85), "dp": ("pair_b", 3.65), "latn": ("core", 2.35),
          "latp": ("core", 3.15), "qb": ("logic", 6.93), "q": ("logic", 7.73)}

# These trunks cross one strap of a mirrored pair, so they run on past the other one too, and the
# two sides of the pair see the same coupling.
REACH = {"inp": ["sin", "refp"], "inn": ["refn"], "sinn": ["refp"], "srefp": ["refp"], "setpb": ["q"]}


def image(net: str) -> str:
    return IMAGES.get(net, net)


def half_net(net: str, x: float = -1.0) -> tuple[str, int]:
    """A net and its side (-1 left, 1 right), or side 0 for a net that is its own image."""
    return (net, 0) if image(net) == net else (net, -1 if x <= 0 else 1)


def mirror_half(half: tuple[str, int]) -> tuple[str, int]:
    return (image(half[0]), -half[1])


def fail_if(condition, message: str) -> None:
    if condition:
        raise SystemExit(message)


@dataclass
class Piece:
    kind: str
    params: dict
    parts: list                                     # (device, fingers)
    stripes: list = field(default_factory=list)     # nets
    gates: list = field(default_factory=list)
    ends: tuple = ()                                # resistor: bottom, top
    side: int = 0
    origin: float = 0.0
    xs: list = field(default_factory=list)          # stripe x
    gate_xs: list = field(default_factory=list)     # finger left and right x
    end_x: float = 0.0

    @property
    def variant(self) -> str:
        return kit.variant_name(self.kind, self.params)


def floorplan(netlist: Path = NETLIST, rows: list[Row] = ROWS) -> tuple[list, dict, list]:
    """Ports, devices and each row with its pieces from the axis outward, every device placed once."""
    ports, devices = kit.read_devices(netlist, CELL)

    def piece(device: kit.Device, halved: bool, side: int = 0) -> Piece:
        kit.check_bulk(device)
        if device.model == "rppd":
            ends = sorted(device.nets[:2], key=lambda net: net not in ("vdd", "vss"))     # supply end at the bottom
            return Piece(*kit.passive(device), [(device.name, 1)], ends=tuple(ends), side=side)
        fingers = device.ng // 2 if halved else device.ng
        drain, gate, source = device.nets[:3]
        stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        return Piece(*kit.mos(device, fingers), [(device.name, fingers)], stripes, [gate] * fingers, side=side)

    placed = []
    for row in rows:
        pieces = []
        placed.append((row, pieces))
        on_axis = [row.centre] if isinstance(row.centre, tuple) else [(row.centre, row.centre)] if row.centre else []
        for names in on_axis + row.pairs:
            fail_if(set(names) - set(devices), f"the floorplan places {sorted(set(names) - set(devices))}, "
                    "which the netlist does not hold")
            left, right = (devices[name] for name in names)
            fail_if(replace(left, name=right.name, nets=[image(net) for net in left.nets]) != right,
                    f"{right.name} {right.nets} is not the mirror image of {left.name} {left.nets}")
            fail_if(row.half and left.ng % 2,
                    f"{left.name}: {left.ng} fingers do not split into the two rows of its quad")
            if names == row.centre:
                # two devices on one source in one PCell across the axis, the first on the left
                kit.check_bulk(left)
                fingers, source = left.ng // 2, left.nets[2]
                stripes = [source if (fingers - index) % 2 == 0 else left.nets[0] for index in range(fingers + 1)]
                stripes += [source if index % 2 == 0 else right.nets[0] for index in range(1, fingers + 1)]
                pieces.append(Piece(*kit.mos(left, 2 * fingers), [(left.name, fingers), (right.name, fingers)],
                                    stripes, [left.nets[1]] * fingers + [right.nets[1]] * fingers))
            elif names[0] == row.centre:
                pieces.append(piece(left, row.half))
            else:
                pieces += [piece(left, row.half, -1), piece(right, row.half, 1)]

    parts = [part for _, pieces in placed for item in pieces for part in item.parts]
    kit.check_placed(devices, {name: sum(count for other, count in parts if other == name) for name, _ in parts})
    return ports, devices, placed


def place_row(pieces: list[Piece], variants: dict) -> None:
    """Origins from the axis outward in table order, the right piece the reflection of the left."""
    inner = -(RESISTOR_GAP if any(item.kind == "rppd" for item in pieces) else AXIS_GAP) / 2
    for previous, item in zip([None] + pieces, pieces):
        variant = variants[item.variant]
        if item.side == 0:
            item.origin = inner = -variant.width / 2
        elif item.side < 0:
            if previous is not None:
                inner -= (RESISTOR_GAP if "rppd" in (previous.kind, item.kind)
                          else NMOS_TO_WELL + WELL_TO_PMOS if previous.kind != item.kind else DEVICE_GAP)
            item.origin = inner = inner - variant.width
        else:
            item.origin = -inner
        sign = -1 if item.side > 0 else 1
        item.xs = [item.origin + sign * x for x in variant.stripes]
        item.gate_xs = [tuple(sorted((item.origin + sign * a, item.origin + sign * b))) for a, b in variant.gates]
        if item.kind == "rppd":
            item.end_x = item.origin + sign * (variant.pads[0][0] + variant.pads[0][2]) / 2


def well_edge(pieces: list[Piece]) -> float:
    return max(abs(item.origin) for item in pieces if item.kind == "nmos") + NMOS_TO_WELL


def ties(row: Row, pieces: list[Piece], block: float) -> list[tuple]:
    """The row's substrate tie, in a mixed row round the axis with a well tie each side, as (PCell, x, y)."""
    if row.tie == "nmos":
        return [(kit.tie("ptap1", 2 * block, PTAP), -block, 0.0)]
    well = well_edge(pieces)
    reach = well - WELL_TO_PTAP
    outer = kit.tie("ntap1", block - well - WELL_TO_NTAP, NTAP)
    return [(kit.tie("ptap1", 2 * reach, PTAP), -reach, (NTAP - PTAP) / 2), (outer, well + WELL_TO_NTAP, 0.0),
            (outer, -block, 0.0)]


def lay_tracks(drawing: kit.Drawing, row: Row, band: str, found: dict, y: float, heights: dict):
    """Metal2 tracks from y up, a slot a pitch, each half-net over its links and on to its trunk. A slot holds
    the named net's left half, or its image's where only that is in the row, and the mirror half on the right."""
    middles = {}
    for net in getattr(row, band).split():
        left = half_net(net)
        if left not in found and mirror_half(left) not in found:
            left = half_net(image(net))
        slot = sorted((half for half in {left, mirror_half(left)} if half in found), key=lambda half: half[1])
        fail_if(not slot, f"row {row.name}: nothing in the row is on the {band} track of {net}")
        middle = y + TRACK / 2
        for half in slot:
            xs = found[half] + TRUNKS.get(half, [])
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            right = min(right, -AXIS_CLEAR) if half[1] < 0 else right
            left = max(left, AXIS_CLEAR) if half[1] > 0 else left
            fail_if(left > min(xs) - VIA / 2 - 0.05 or right < max(xs) + VIA / 2 + 0.05,
                    f"{half[0]}: a stripe or gate lies too near the axis for its track")
            drawing.box(METAL2, left, middle - TRACK / 2, right, middle + TRACK / 2, half[0])
            heights.setdefault(half, []).append(drawing.at(0, middle)[1])
            middles[half] = middle
        y += TRACK_PITCH
    fail_if(set(found) - set(middles), f"row {row.name}: {sorted(set(found) - set(middles))} have no {band} track")
    return middles, y


def draw_row(drawing: kit.Drawing, row: Row, pieces: list[Piece], y: float, block: float, heights: dict) -> float:
    """One row from height y across the block; returns its top."""
    variants, bottom = drawing.variants, y

    # x that each half-net's tracks must reach
    lower, upper = {}, {}
    for item in pieces:
        reached = [(lower, net, x) for net, x in zip(item.stripes, item.xs) if net != "vss"]
        reached += [(upper, net, (a + b) / 2) for net, (a, b) in zip(item.gates, item.gate_xs)]
        reached += [(lower, item.ends[0], item.end_x), (upper, item.ends[1], item.end_x)] if item.ends else []
        for band, net, x in reached:
            band.setdefault(half_net(net, x), []).append(x)

    # ties under a vss strip
    tied = ties(row, pieces, block)
    for request, x, rise in tied:
        drawing.place(kit.variant_name(*request), x, y + rise)
    tie_height = PTAP if row.tie == "nmos" else NTAP
    middle = y + tie_height / 2
    drawing.box(METAL2, -block, middle - TRACK / 2, block, middle + TRACK / 2, "vss")
    heights.setdefault(("vss", 0), []).append(drawing.at(0, middle)[1])
    for index in range(int((-tied[0][1] - 0.4) / 2.0) + 1):
        for x in {-2.0 * index, 2.0 * index}:
            drawing.square(VIA1, x, middle, VIA)
    down = {("vss", 0): middle, ("vdd", 0): middle} if row.tie == "mixed" else {("vss", 0): middle}
    y += tie_height + ROW_GAP

    # source and drain tracks, below the devices or over their active area
    base = y + 0.40
    needed = len(row.lower.split()) * TRACK_PITCH + 0.8
    fail_if(row.over and min(variants[item.variant].height for item in pieces) < needed,
            f"row {row.name}: its devices are too short for the tracks over them")
    lower_y, top = lay_tracks(drawing, row, "lower", lower, base + 0.40 if row.over else y, heights)
    if not row.over:
        base = top + 0.40
    lower_y[("vss", 0)] = middle

    # devices
    # Resistors are aligned at the top, so the long Metal1 beside a taller resistor runs to the lower
    # (supply) ends and the signal ends stay next to their tracks.
    feet, heads, tops = [], [], []
    reach = max((variants[item.variant].pads[1][3] - variants[item.variant].pads[0][1]
                 for item in pieces if item.kind == "rppd"), default=0.0)
    for item in pieces:
        variant = variants[item.variant]
        if item.kind == "rppd":
            bottom_pad, top_pad = variant.pads
            origin_y = base - bottom_pad[1] + snap(reach - (top_pad[3] - bottom_pad[1]))
            drawing.place(item.variant, item.origin, origin_y, item.side > 0)
            feet.append((item.end_x, GATE_LINE, origin_y + bottom_pad[1] + 0.05, half_net(item.ends[0], item.end_x)))
            heads.append((item.end_x, origin_y + top_pad[3] - 0.05, half_net(item.ends[1], item.end_x)))
            tops.append(origin_y + top_pad[3])
            continue
        drawing.place(item.variant, item.origin, base, item.side > 0)
        feet += [(x, STRIPE, base, half_net(net, x)) for net, x in zip(item.stripes, item.xs)]
        top = base + variant.height
        for net, (left, right) in zip(item.gates, item.gate_xs):
            centre = (left + right) / 2
            drawing.gate_head(left, right, top)
            heads.append((centre, top + HEAD_GAP + 0.02, half_net(net, centre)))
        tops.append(top + HEAD_GAP + HEAD)

    # Metal1 down to the source and drain tracks. Where the tracks lie over the active area the stripes
    # already cross them, so only the supplies run on down to the tie.
    for x, width, top, half in feet:
        if half in down or not row.over:
            start = down[half] if half in down else lower_y[half]
            drawing.box(METAL1, x - width / 2, start - PATCH_Y / 2, x + width / 2, top, half[0])
        if half != ("vss", 0):
            drawing.via1(x, lower_y[half])

    # gate tracks
    upper_y, y = lay_tracks(drawing, row, "upper", upper, max(tops) + 0.50, heights)
    for centre, start, half in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper_y[half] + PATCH_Y / 2, half[0])
        drawing.via1(centre, upper_y[half])

    # wells of the PMOS
    if row.tie == "mixed":
        pmos = [item for item in pieces if item.kind == "pmos"]
        well = well_edge(pieces)
        edge = max(max(abs(item.origin), abs(item.origin + variants[item.variant].width)) for item in pmos)
        active_top = max(base + variants[item.variant].height for item in pmos)
        for sign in (-1, 1):
            drawing.box(PSD, sign * (well + WELL_TO_PMOS - 0.18), base - 0.30, sign * (edge + 0.18), active_top + 0.30)
            drawing.box(NWELL, sign * well, bottom - WELL_MARGIN, sign * (block + WELL_MARGIN),
                        active_top + HEAD_GAP + HEAD + WELL_MARGIN)
    return y + ROW_GAP


def build(output: Path, netlist: Path = NETLIST) -> None:
    ports, _, rows = floorplan(netlist)

    # PCells, then the ties once the block's width is known
    library, variants = kit.evaluate_pcells([(item.kind, item.params) for _, pieces in rows for item in pieces])
    edges = [x for xs in TRUNKS.values() for x in xs]
    for _, pieces in rows:
        place_row(pieces, variants)
        edges += [x for item in pieces for x in (item.origin, item.origin + variants[item.variant].width)]
    block = snap(max(abs(x) for x in edges) + EDGE)
    tie_library, tie_variants = kit.evaluate_pcells([request for row, pieces in rows
                                                     for request, _, _ in ties(row, pieces, block)])
    known = {cell.name for cell in library.cells}
    library.add(*[cell for cell in tie_library.cells if cell.name not in known])
    drawing = kit.Drawing(CELL, library, variants | tie_variants)

    # rows from the bottom, a flipped one first on a scratch drawing for its height
    heights, bottoms, y = {}, {}, 0.0
    for row, pieces in rows:
        bottoms[row.name] = y
        if row.flipped:
            height = draw_row(kit.Drawing(CELL, library, drawing.variants), row, pieces, 0.0, block, {})
            drawing.frame = (0.0, snap(2 * y + height), 1, -1)
        top = draw_row(drawing, row, pieces, y, block, heights)
        drawing.frame = (0.0, 0.0, 1, 1)
        y = y + height if row.flipped else top

    # trunk and strap tables against the drawn tracks
    for half, found in heights.items():
        fail_if(half not in TRUNKS and (len(found) > 1 or (half[1] != 0 and (half[0], -half[1]) in heights)),
                f"{half[0]} has tracks on more than one row or side, but no trunk")
    sides = {net for net, side in TRUNKS if side == -1 and (net, 1) in TRUNKS}
    fail_if(sides != set(STRAPS), f"straps wanted for {sorted(sides)}, drawn for {sorted(STRAPS)}")

    # straps across the axis
    straps = {}
    for net, (row_name, offset) in STRAPS.items():
        y = straps[net] = snap(bottoms[row_name] + offset)
        (left,), (right,) = TRUNKS[(net, -1)], TRUNKS[(net, 1)]
        drawing.box(METAL4, left - 0.25, y - TRACK / 2, right + 0.25, y + TRACK / 2, net)
        for x in (left, right):
            drawing.square(VIA3, x, y, VIA)

    # each trunk over its own tracks and straps and those of its image
    ends = {}
    for half, xs in TRUNKS.items():
        net = half[0] if half[1] <= 0 else image(half[0])
        found = heights.get(half, []) + heights.get(mirror_half(half), [])
        found += [straps[name] for name in (net, image(net)) + tuple(REACH.get(net, [])) if name in straps]
        low, high = ends[half] = min(found), max(found)
        for x in xs:
            drawing.box(METAL3, x - TRUNK / 2, low - TRACK / 2, x + TRUNK / 2, high + TRACK / 2, half[0])
            for y in heights.get(half, []):
                drawing.square(VIA2, x, y, VIA)

    # ports at the middle of their trunks
    for net in ports:
        half = (net, 0) if (net, 0) in TRUNKS else (net, -1)
        fail_if(half not in TRUNKS, f"port {net} has no trunk")
        drawing.label(net, METAL3, TRUNKS[half][0], snap(sum(ends[half]) / 2))
    drawing.write(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        kit.plot(arguments.output, CELL, arguments.plot, "slicer from the bottom: resistors, input quads,\n"
                 "tail, pair, core and logic", width=3.6, fontsize=9)
