"""Slicer layout: two mirrored halves about the clock's trunk, the input pairs in common-centroid quads."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PATCH_Y, PSD, VIA, VIA1, VIA2, VIA3,  # noqa: E402
                 snap)

NETLIST = kit.CIRCUITS / "slicer.spice"
CELL = "slicer"

# wiring (um)
TRACK, TRACK_PITCH, TRACK_END = 0.30, 0.80, 0.25
TRUNK, TRUNK_PITCH, EDGE = 0.30, 0.80, 0.60
STRIPE, GATE_LINE, HEAD, HEAD_GAP = 0.16, 0.26, 0.30, 0.18
AXIS_CLEAR = 0.105      # half the Metal2 space, so a half-net and its image keep the space across the axis

# placement (um)
DEVICE_GAP, RESISTOR_GAP, AXIS_GAP, ROW_GAP = 0.60, 1.00, 0.60, 0.50
PTAP, NTAP = 0.60, 1.00
NMOS_TO_WELL, WELL_TO_PMOS, WELL_TO_PTAP, WELL_TO_NTAP, WELL_MARGIN = 0.80, 0.60, 0.60, 0.40, 0.40

# mirror images across the axis; every other net is its own image
IMAGES = {}
for left, right in [("inp", "inn"), ("refp", "refn"), ("q", "qb"), ("cn", "cp"), ("on", "op"), ("sin", "sinn"),
                    ("srefn", "srefp"), ("dn", "dp"), ("latn", "latp"), ("setn", "setp"), ("setnb", "setpb")]:
    IMAGES[left], IMAGES[right] = right, left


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
                            ("xcasdecap", "xcasdecap")],
        lower="cp op sinn srefp", upper="refp inn vcas", half=True),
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


# pieces

@dataclass
class Piece:
    kind: str
    params: dict
    parts: list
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


def whole(device: kit.Device, fingers: int) -> Piece:
    """`fingers` of a device in one PCell, source on the outer stripes."""
    kit.check_bulk(device)
    drain, gate, source = device.nets[:3]
    stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Piece(*kit.mos(device, fingers), [(device.name, fingers)], stripes, [gate] * fingers)


def resistor(device: kit.Device) -> Piece:
    """A resistor standing up, its supply end at the bottom."""
    ends = device.nets[:2]
    if ends[1] in ("vdd", "vss") and ends[0] not in ("vdd", "vss"):
        ends = ends[::-1]
    return Piece(*kit.passive(device), [(device.name, 1)], ends=tuple(ends))


def pair_on_source(first: kit.Device, second: kit.Device, fingers: int) -> Piece:
    """Two devices on one source in one PCell across the axis, the first on the left."""
    kit.check_bulk(first)
    source = first.nets[2]
    stripes = [source if (fingers - index) % 2 == 0 else first.nets[0] for index in range(fingers + 1)]
    stripes += [source if index % 2 == 0 else second.nets[0] for index in range(1, fingers + 1)]
    return Piece(*kit.mos(first, 2 * fingers), [(first.name, fingers), (second.name, fingers)], stripes,
                 [first.nets[1]] * fingers + [second.nets[1]] * fingers)


def check_image(left: kit.Device, right: kit.Device) -> None:
    if (left.model, left.w, left.l, left.ng) != (right.model, right.w, right.l, right.ng) \
            or [image(net) for net in left.nets] != right.nets:
        raise SystemExit(f"{right.name} {right.nets} is not the mirror image of {left.name} {left.nets}")


def row_pieces(row: Row, devices: dict) -> list[Piece]:
    """The row's pieces from the axis outward, each right one the image of the left one before it."""
    def piece(device: kit.Device) -> Piece:
        if device.model == "rppd":
            return resistor(device)
        return whole(device, device.ng // 2 if row.half else device.ng)

    found = []
    if isinstance(row.centre, tuple):
        first, second = (devices[name] for name in row.centre)
        check_image(first, second)
        found.append(pair_on_source(first, second, first.ng // 2))
    elif row.centre:
        check_image(devices[row.centre], devices[row.centre])
        found.append(piece(devices[row.centre]))
    for left, right in row.pairs:
        check_image(devices[left], devices[right])
        if row.half and devices[left].ng % 2:
            raise SystemExit(f"{left}: {devices[left].ng} fingers do not split into the two rows of its quad")
        found += [piece(devices[left]), piece(devices[right])]
        found[-2].side, found[-1].side = -1, 1
    return found


# placement

def gap(inner: Piece, outer: Piece) -> float:
    if "rppd" in (inner.kind, outer.kind):
        return RESISTOR_GAP
    if inner.kind != outer.kind:
        return NMOS_TO_WELL + WELL_TO_PMOS
    return DEVICE_GAP


def place_row(pieces: list[Piece], variants: dict) -> None:
    """Origins from the axis outward in table order, the right piece the reflection of the left."""
    inner = -(RESISTOR_GAP if any(item.kind == "rppd" for item in pieces) else AXIS_GAP) / 2
    previous = None
    for item in pieces:
        width = variants[item.variant].width
        if item.side == 0:
            item.origin = inner = -width / 2
        elif item.side < 0:
            if previous is not None:
                inner -= gap(previous, item)
            item.origin = inner = inner - width
        else:
            item.origin = -inner
        previous = item
    for item in pieces:
        variant = variants[item.variant]
        sign = -1 if item.side > 0 else 1
        item.xs = [item.origin + sign * x for x in variant.stripes]
        item.gate_xs = [tuple(sorted((item.origin + sign * a, item.origin + sign * b))) for a, b in variant.gates]
        if item.kind == "rppd":
            item.end_x = item.origin + sign * (variant.pads[0][0] + variant.pads[0][2]) / 2


def half_width(pieces: list[Piece], variants: dict) -> float:
    return max(max(abs(item.origin), abs(item.origin + variants[item.variant].width)) for item in pieces)


def well_edge(pieces: list[Piece]) -> float:
    """Inner edge of the wells of a row of both kinds."""
    return max(abs(item.origin) for item in pieces if item.kind == "nmos") + NMOS_TO_WELL


def links(row: Row, pieces: list[Piece]) -> tuple[dict, dict]:
    """x of every stripe, gate and resistor end that each half-net's tracks must reach, lower and upper."""
    lower, upper = {}, {}
    for item in pieces:
        if item.kind == "rppd":
            lower.setdefault(half_net(item.ends[0], item.end_x), []).append(item.end_x)
            upper.setdefault(half_net(item.ends[1], item.end_x), []).append(item.end_x)
            continue
        for net, x in zip(item.stripes, item.xs):
            if net != "vss":
                lower.setdefault(half_net(net, x), []).append(x)
        for net, (a, b) in zip(item.gates, item.gate_xs):
            upper.setdefault(half_net(net, (a + b) / 2), []).append((a + b) / 2)
    return lower, upper


def slots(row: Row, band: str, found: dict) -> list[list]:
    """The half-nets of each track slot of a band. A slot holds the half-net named in the table on the
    left, or its image where the row has that on the left, and the image of the left one on the right."""
    taken = []
    for net in getattr(row, band).split():
        left = half_net(net)
        if left not in found and mirror_half(left) not in found:
            left = half_net(image(net))
        taken.append([half for half in {left, mirror_half(left)} if half in found])
        if not taken[-1]:
            raise SystemExit(f"row {row.name}: nothing in the row is on the {band} track of {net}")
    missing = set(found) - {half for slot in taken for half in slot}
    if missing:
        raise SystemExit(f"row {row.name}: {sorted(missing)} have no {band} track")
    return taken


# drawing

def lay_tracks(drawing: kit.Drawing, taken: list, found: dict, y: float, trunks: dict, heights: dict):
    """Metal2 tracks from y up, a slot a pitch, each half-net over its links and on to its trunk."""
    middles = {}
    for slot in taken:
        middle = y + TRACK / 2
        for half in sorted(slot, key=lambda half: half[1]):
            xs = found[half] + trunks.get(half, [])
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            if half[1] < 0:
                right = min(right, -AXIS_CLEAR)
            elif half[1] > 0:
                left = max(left, AXIS_CLEAR)
            if left > min(xs) - VIA / 2 - 0.05 or right < max(xs) + VIA / 2 + 0.05:
                raise SystemExit(f"{half[0]}: a stripe or gate lies too near the axis for its track")
            drawing.box(METAL2, left, middle - TRACK / 2, right, middle + TRACK / 2, half[0])
            heights.setdefault(half, []).append(drawing.at(0, middle)[1])
            middles[half] = middle
        y += TRACK_PITCH
    return middles, y


def ties(row: Row, pieces: list[Piece], block: float) -> list[tuple]:
    """The row's substrate tie, or in a mixed row a substrate tie round the axis and a well tie each side,
    as (PCell, x, y above the row's bottom)."""
    if row.tie == "nmos":
        return [(kit.tie("ptap1", 2 * block, PTAP), -block, 0.0)]
    well = well_edge(pieces)
    reach = well - WELL_TO_PTAP
    outer = kit.tie("ntap1", block - well - WELL_TO_NTAP, NTAP)
    return [(kit.tie("ptap1", 2 * reach, PTAP), -reach, (NTAP - PTAP) / 2), (outer, well + WELL_TO_NTAP, 0.0),
            (outer, -block, 0.0)]


def draw_tie(drawing: kit.Drawing, row: Row, pieces: list[Piece], y: float, block: float, heights: dict) -> dict:
    """Ties with a vss strip over them; returns where the stripes of each supply end."""
    found = ties(row, pieces, block)
    for request, x, rise in found:
        drawing.place(kit.variant_name(*request), x, y + rise)
    middle = y + (PTAP if row.tie == "nmos" else NTAP) / 2
    drawing.box(METAL2, -block, middle - TRACK / 2, block, middle + TRACK / 2, "vss")
    heights.setdefault(("vss", 0), []).append(drawing.at(0, middle)[1])
    reach = -found[0][1]
    for index in range(int((reach - 0.4) / 2.0) + 1):
        for x in {-2.0 * index, 2.0 * index}:
            drawing.square(VIA1, x, middle, VIA)
    return {("vss", 0): middle, ("vdd", 0): middle} if row.tie == "mixed" else {("vss", 0): middle}


def draw_row(drawing: kit.Drawing, row: Row, pieces: list[Piece], y: float, block: float, trunks: dict,
             heights: dict) -> float:
    """One row from height y across the block; returns its top."""
    variants = drawing.variants
    bottom = y
    lower, upper = links(row, pieces)

    # tie
    down = draw_tie(drawing, row, pieces, y, block, heights)
    y += (PTAP if row.tie == "nmos" else NTAP) + ROW_GAP

    # source and drain tracks
    if row.over:
        base = y + 0.40
        if min(variants[item.variant].height for item in pieces) < len(row.lower.split()) * TRACK_PITCH + 0.8:
            raise SystemExit(f"row {row.name}: its devices are too short for the tracks over them")
        lower_y, _ = lay_tracks(drawing, slots(row, "lower", lower), lower, base + 0.40, trunks, heights)
    else:
        lower_y, y = lay_tracks(drawing, slots(row, "lower", lower), lower, y, trunks, heights)
        base = y + 0.40
    lower_y[("vss", 0)] = down[("vss", 0)]

    # devices
    # Resistors are aligned at the top, so the long Metal1 beside a taller resistor runs to the lower
    # (supply) ends and the signal ends stay next to their tracks.
    tops, heads = [], []
    reach = max((variants[item.variant].pads[1][3] - variants[item.variant].pads[0][1]
                 for item in pieces if item.kind == "rppd"), default=0.0)
    for item in pieces:
        variant = variants[item.variant]
        if item.kind == "rppd":
            bottom_pad, top_pad = variant.pads
            origin_y = base - bottom_pad[1] + snap(reach - (top_pad[3] - bottom_pad[1]))
            drawing.place(item.variant, item.origin, origin_y, item.side > 0)
            end = half_net(item.ends[0], item.end_x)
            drawing.box(METAL1, item.end_x - GATE_LINE / 2, lower_y[end] - PATCH_Y / 2, item.end_x + GATE_LINE / 2,
                        origin_y + bottom_pad[1] + 0.05, end[0])
            if end != ("vss", 0):
                drawing.via1(item.end_x, lower_y[end])
            heads.append((item.end_x, origin_y + top_pad[3] - 0.05, half_net(item.ends[1], item.end_x)))
            tops.append(origin_y + top_pad[3])
            continue
        drawing.place(item.variant, item.origin, base, item.side > 0)
        for net, x in zip(item.stripes, item.xs):
            half = half_net(net, x)
            if half in down or not row.over:
                start = down[half] if half in down else lower_y[half]
                drawing.box(METAL1, x - STRIPE / 2, start - PATCH_Y / 2, x + STRIPE / 2, base, net)
            if half != ("vss", 0):
                drawing.via1(x, lower_y[half])
        top = base + variant.height
        for net, (left, right) in zip(item.gates, item.gate_xs):
            centre = (left + right) / 2
            head = max(HEAD, right - left) / 2
            drawing.box(GATPOLY, left, top, right, top + HEAD_GAP)
            drawing.box(GATPOLY, centre - head, top + HEAD_GAP, centre + head, top + HEAD_GAP + HEAD)
            drawing.square(CONT, centre, top + HEAD_GAP + HEAD / 2, 0.16)
            heads.append((centre, top + HEAD_GAP + 0.02, half_net(net, centre)))
        tops.append(top + HEAD_GAP + HEAD)

    # gate tracks
    upper_y, y = lay_tracks(drawing, slots(row, "upper", upper), upper, max(tops) + 0.50, trunks, heights)
    for centre, start, half in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper_y[half] + PATCH_Y / 2, half[0])
        drawing.via1(centre, upper_y[half])

    # wells of the PMOS
    if row.tie == "mixed":
        pmos = [item for item in pieces if item.kind == "pmos"]
        well = well_edge(pieces)
        edge = half_width(pmos, variants)
        active_top = max(base + variants[item.variant].height for item in pmos)
        for sign in (-1, 1):
            drawing.box(PSD, sign * (well + WELL_TO_PMOS - 0.18), base - 0.30, sign * (edge + 0.18), active_top + 0.30)
            drawing.box(NWELL, sign * well, bottom - WELL_MARGIN, sign * (block + WELL_MARGIN),
                        active_top + HEAD_GAP + HEAD + WELL_MARGIN)
    return y + ROW_GAP


def draw_flipped(drawing: kit.Drawing, row: Row, pieces: list[Piece], y: float, block: float, trunks: dict,
                 heights: dict) -> float:
    """One row drawn upside down in the band that it takes from height y up."""
    height = draw_row(kit.Drawing(CELL, drawing.library, drawing.variants), row, pieces, 0.0, block, trunks, {})
    drawing.frame = (0.0, snap(2 * y + height), 1, -1)
    draw_row(drawing, row, pieces, y, block, trunks, heights)
    drawing.frame = (0.0, 0.0, 1, 1)
    return y + height


# trunks, straps and ports

def trunk_places() -> dict:
    trunks = {}
    for slot, nets in enumerate(TRUNK_SLOTS):
        x = slot * TRUNK_PITCH
        for net in nets.split():
            if image(net) == net:
                trunks[(net, 0)] = [-x, x] if x else [0.0]
            else:
                trunks[(net, -1)], trunks[(image(net), 1)] = [-x], [x]
    return trunks


def draw_trunks(drawing: kit.Drawing, trunks: dict, heights: dict, bottoms: dict) -> dict:
    """Straps across the axis, then every trunk over its own tracks and straps and those of its image."""
    for half, found in heights.items():
        both = (half[0], -half[1]) in heights and half[1] != 0
        if half not in trunks and (len(found) > 1 or both):
            raise SystemExit(f"{half[0]} has tracks on more than one row or side, but no trunk")
    sides = {net for net, side in trunks if side == -1 and (net, 1) in trunks}
    if sides != set(STRAPS):
        raise SystemExit(f"straps wanted for {sorted(sides)}, drawn for {sorted(STRAPS)}")

    straps = {}
    for net, (row, offset) in STRAPS.items():
        y = straps[net] = snap(bottoms[row] + offset)
        (left,), (right,) = trunks[(net, -1)], trunks[(net, 1)]
        drawing.box(METAL4, left - 0.25, y - TRACK / 2, right + 0.25, y + TRACK / 2, net)
        for x in (left, right):
            drawing.square(VIA3, x, y, VIA)

    ends = {}
    for half, xs in trunks.items():
        net = half[0] if half[1] <= 0 else image(half[0])
        found = heights.get(half, []) + heights.get(mirror_half(half), [])
        found += [straps[name] for name in (net, image(net)) + tuple(REACH.get(net, [])) if name in straps]
        low, high = ends[half] = min(found), max(found)
        for x in xs:
            drawing.box(METAL3, x - TRUNK / 2, low - TRACK / 2, x + TRUNK / 2, high + TRACK / 2, half[0])
            for y in heights.get(half, []):
                drawing.square(VIA2, x, y, VIA)
    return ends


def floorplan(netlist: Path = NETLIST, rows: list[Row] = ROWS) -> tuple[list, dict, list]:
    """Ports, devices and the rows with their pieces, every device placed once with all its fingers."""
    ports, devices = kit.read_devices(netlist, CELL)
    named = {name for row in rows for pair in row.pairs + [row.centre] for name in
             (pair if isinstance(pair, tuple) else [pair]) if name}
    if named - set(devices):
        raise SystemExit(f"the floorplan places {sorted(named - set(devices))}, which the netlist does not hold")
    placed = [(row, row_pieces(row, devices)) for row in rows]
    drawn = {}
    for _, pieces in placed:
        for item in pieces:
            for name, fingers in item.parts:
                drawn[name] = drawn.get(name, 0) + fingers
    kit.check_placed(devices, drawn)
    return ports, devices, placed


def build(output: Path, netlist: Path = NETLIST) -> kit.Drawing:
    ports, _, rows = floorplan(netlist)

    # PCells, then the ties once the block's width is known
    library, variants = kit.evaluate_pcells([(item.kind, item.params) for _, pieces in rows for item in pieces])
    for _, pieces in rows:
        place_row(pieces, variants)
    trunks = trunk_places()
    outermost = max(abs(x) for xs in trunks.values() for x in xs)
    block = snap(max(max(half_width(pieces, variants) for _, pieces in rows), outermost) + EDGE)
    requests = [request for row, pieces in rows for request, _, _ in ties(row, pieces, block)]
    tie_library, tie_variants = kit.evaluate_pcells(requests)
    for cell in tie_library.cells:
        if cell.name not in {known.name for known in library.cells}:
            library.add(cell)
    drawing = kit.Drawing(CELL, library, variants | tie_variants)

    # rows from the bottom
    heights, bottoms, y = {}, {}, 0.0
    for row, pieces in rows:
        bottoms[row.name] = y
        draw = draw_flipped if row.flipped else draw_row
        y = draw(drawing, row, pieces, y, block, trunks, heights)
    ends = draw_trunks(drawing, trunks, heights, bottoms)

    # ports at the middle of their trunks
    for net in ports:
        half = next((half for half in ((net, 0), (net, -1)) if half in trunks), None)
        if half is None:
            raise SystemExit(f"port {net} has no trunk")
        drawing.label(net, METAL3, trunks[half][0], snap(sum(ends[half]) / 2))
    drawing.write(output)
    return drawing


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        kit.plot(arguments.output, CELL, arguments.plot, "slicer from the bottom: resistors, input quads,\n"
                 "tail, pair, core and logic", width=3.6, fontsize=9)


if __name__ == "__main__":
    main()
