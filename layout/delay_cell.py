"""Delay cell layout: tune-gated tails at the foot, the gm pairs and quads in the middle, the port
cascodes and feedback sources over them, the PMOS source arrays at the top, C1 to C3 over the core."""

import argparse
import sys
from fractions import Fraction
from math import ceil
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import HEAD, HEAD_GAP, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, PATCH_Y, VIA, snap  # noqa: E402

CELL = "delay_cell"
NETLIST = kit.CIRCUITS / "delay_cell.spice"

# wiring (um); minimum widths on every track and trunk, because a port's wire costs delay
TRACK, TRACK_PITCH, TRACK_END = 0.20, 0.80, 0.15       # an end 0.05 past its via
TRUNK, TRUNK_PITCH = 0.20, 1.00
STRIPE, GATE_LINE = 0.16, 0.26

# placement (um)
DEVICE_GAP, RESISTOR_GAP, ROW_GAP, EDGE, WELL_MARGIN = 0.60, 1.00, 0.50, 0.50, 0.40
TIES = {"ntap1": ("vdd", 1.00), "ptap1": ("vss", 0.60)}     # net and height; NBL.a wants the ntap1 1 um
CAP_STACK = 2.60        # top plate's stack below the MIM


class Run(NamedTuple):
    """Devices on one source in one PCell, in drain pairs dealt in proportion (ABBA for two of a size),
    the odd finger of a device at an end."""
    devices: str
    dummies: bool = False       # a dummy finger at each end, on its end stripe's net


class Array(NamedTuple):
    """A Run with dummies split over as many rows as `fingers` a row needs."""
    devices: str
    fingers: int


class Stack(NamedTuple):
    """Runs side by side, carried on to a further row where the next would take a row past `fingers`."""
    runs: tuple[Run, ...]
    fingers: int


class Mirrored(NamedTuple):
    """Pairs, each on its own source, side by side over two rows with half their fingers in each; the
    second row is the first turned round its centre, so every device of the two rows shares one centroid
    (a gyrator's two pairs make a common-centroid quad)."""
    pairs: tuple[str, ...]


class Resistor(NamedTuple):
    device: str                 # standing, its supply end (if any) at the bottom


# Floorplan from the foot up: name, tie, pieces (or one Array or Mirrored), source and drain tracks from the
# tie up, gate tracks (resistors: upper ends) above the devices. Tracks after "|" run over the active area,
# where the stripes take their vias directly, so a port's stripes get no Metal1 beyond the device, and a
# piece needs the height only for the tracks of its own nets; "-" leaves a slot empty. Port tracks go over
# the active area wherever it is tall enough, because Metal1 run down to a track under the devices costs
# more than the track's crossing of the stripes. The port nets meet only in the rows from the sense pairs
# to the cascodes, and the feedback sources share a row with port C's devices, so that core stays short.
# The cascodes hide the source arrays' drains from the ports, so the arrays sit at the top.
ROWS = [
    ("tail3c", "ptap1", Array("xtail3ca xtail3cb", 96), "| s3ca s3cb", "itune"),
    ("tail0", "ptap1", Array("xtail0", 96), "| s0", "itune"),
    ("tail2a", "ptap1", Array("xtail2a", 96), "| s2a", "itune"),
    ("tail2b", "ptap1", Array("xtail2b", 96), "| s2b", "itune"),
    ("tail3", "ptap1", Stack((Run("xcmtap xcmtan"), Run("xtail3ap xtail3an"), Run("xcmtbp xcmtbn")), 96),
     "scmap scman | s3ap s3an scmbp scmbn", "itune"),
    ("mirrors", "ptap1", Stack((Run("xcmtcp xcmtcn"), Run("xtune xpbias xpcass"), Run("xibd xibm1 xibm2")), 96),
     "scmcp scmcn itune spb | pcas ibias pm0 ypc", "itune ibias"),
    ("reference", "ptap1", [Resistor("xrref"), Run("xrefdio"), Run("xpbrep"), Run("xtuneoff"), Run("xenbn"),
                            Resistor("xrpc")],
     "vcmlo vcm pbias spb itune enb vdd", "vcm enb en vcmlo ypc"),
    ("sense", "ptap1", [Run("xcmscp xcmrcp"), Run("xcmsbp xcmrbp"), Run("xcmsap xcmrap"), Run("xcmsan xcmran"),
                        Run("xcmsbn xcmrbn"), Run("xcmscn xcmrcn")],
     "scmcp scmbp scmap scman scmbn scmcn dcmc dcmb dcma pcma pcmb pcmc", "cp cn ap an outp outn vcm"),
    ("gm0", "ptap1", [Run("xin0p xin0n")], "| ap s0 an", "inp inn"),
    ("gm3b", "ptap1", Mirrored(("xin3cap xin3can", "xin3cbp xin3cbn")), "s3ca s3cb | ap outn an outp", "cp - cn -"),
    ("gm3a", "ptap1", Mirrored(("xin3ap xin3bp", "xin3an xin3bn")), "s3ap cp s3an | cn", "ap outn an outp -"),
    ("gm2", "ptap1", [Run("xt2ap xt2an"), Run("xholdap xholdan"), Run("xholdoutp xholdoutn"), Run("xt2bp xt2bn")],
     "s2a ap outp vcm an outn s2b", "ap outp an outn enb"),
    ("feedback", "ntap1", [Run("xfbap xfban", True), Run("xcascp", True), Run("xfbcp xfbcn", True), Run("xcascn", True),
                           Run("xfbbp xfbbn", True)], "ycp ycn | cp - cn ap outp - an outn", "pcas pcmc pcma pcmb"),
    ("cascodes", "ntap1", [Run("xcasap"), Run("xcasbp"), Run("xcasbn"), Run("xcasan")],
     "yap ybp ybn yan | ap outp - an outn", "pcas"),
    ("diodes", "ntap1", [Run("xcmoffc xpoff"), Run("xcmdc xcmddc", True), Run("xcmda xcmdda", True),
                         Run("xcmdb xcmddb", True), Run("xcmoffa xcmoffb"), Run("xenbp")],
     "pcmc dcmc pcma dcma pcmb dcmb pbias enb", "en pcmc dcmc pcma dcma pcmb dcmb"),
    ("bias", "ntap1", [Run("xpcdio"), Run("xibp0 xibp1"), Run("xpdiode", True)], "| pcas ypc pm0 vcm pbias",
     "pcas pm0 pbias"),
    ("sources_c", "ntap1", Array("xsrccp xsrccn", 96), "| ycp ycn", "pbias"),
    ("sources_b", "ntap1", Array("xsrcbp xsrcbn", 96), "| ybp ybn", "pbias"),
    ("sources_a", "ntap1", Array("xsrcap xsrcan", 96), "| yap yan", "pbias"),
]

# Metal3 trunks one pitch apart across the block, each port's p and n mirrored round the centre. The free
# slots between the ports leave room for the ladder capacitors' stacks.
TRUNKS = ("vss itune s3ca s0 s2a scmap scmbp scmcp s3ap dcmc dcmb dcma pcmc pcma ycp ybp yap cp - ap - outp - inp "
          "inn - outn - an - cn yan ybn ycn pcmb vcm enb en s3an scmcn scmbn scman s2b s3cb ibias pm0 ypc pcas spb "
          "vcmlo pbias vdd")

# ladder capacitors: the row each one lies over, its top plate's trunk left of its bottom plate's
CAPS = {"xc1": "gm3b_a", "xc2": "gm3a_a", "xc3": "gm3b_b"}

# each port's halves, which trade places on the tracks of a quad's second row
IMAGES = {"ap": "an", "cp": "cn", "outp": "outn"}
IMAGES |= {right: left for left, right in IMAGES.items()}


class Piece(NamedTuple):
    kind: str
    params: dict
    stripes: list[str]          # net of each source and drain stripe, or a resistor's bottom and top end
    gates: list[str]            # net of each finger, dummies included
    owners: list[str]           # device of each finger, "" for a dummy
    dummies: bool = False

    @property
    def variant(self) -> str:
        return kit.variant_name(self.kind, self.params)


# pieces from the netlist

def deal(names: list[str], counts: list[int]) -> tuple[str, list[str], str]:
    """A left lone finger, the drain pairs in proportion, a right lone finger."""
    lone = [name for name, count in zip(names, counts) if count % 2]
    if len(lone) > 2:
        raise SystemExit(f"{' '.join(lone)}: more than two odd finger counts on one source")
    total = {name: count // 2 for name, count in zip(names, counts)}
    left, pairs = dict(total), []
    while any(left.values()):
        share = lambda name: Fraction(left[name], total[name]) if total[name] else Fraction(-1)
        best = max(names, key=lambda name: (share(name), bool(pairs) and pairs[-1] == name, -names.index(name)))
        pairs.append(best)
        left[best] -= 1
    return (lone[0] if lone else "", pairs, lone[1] if len(lone) > 1 else "")


def resolve(devices: dict[str, kit.Device], owners: list[str], drain_first: bool, dummies: bool) -> Piece:
    """Stripes and gates of fingers in a row, each finger turned to share its neighbours' stripes."""
    first = devices[owners[0]]
    stripes = [""] * (len(owners) + 1)
    for index, name in enumerate(owners):
        device = devices[name]
        kit.check_bulk(device)
        if (device.model, device.l, device.finger) != (first.model, first.l, first.finger):
            raise SystemExit(f"{name} and {first.name} share a PCell but differ in kind, length or finger")
        drain, _, source = device.nets[:3]
        ends = (source, drain) if (index % 2 == 0) != drain_first else (drain, source)
        for stripe, net in zip((index, index + 1), ends):
            if stripes[stripe] not in ("", net):
                raise SystemExit(f"{name}: finger {index} puts {net} on a stripe of {stripes[stripe]}")
            stripes[stripe] = net
    gates = [devices[name].nets[1] for name in owners]
    if dummies:
        stripes, gates, owners = ([stripes[0]] + stripes + [stripes[-1]], [stripes[0]] + gates + [stripes[-1]],
                                  [""] + owners + [""])
    return Piece(*kit.mos(first, len(owners)), stripes, gates, owners, dummies)


def known(devices: dict[str, kit.Device], names: str) -> list[str]:
    for name in names.split():
        if name not in devices:
            raise SystemExit(f"{name}: placed by the floorplan but not in the netlist")
    return names.split()


def run(devices: dict[str, kit.Device], names: list[str], dummies: bool, counts: list[int] | None = None) -> Piece:
    left, pairs, right = deal(names, counts or [devices[name].ng for name in names])
    owners = [left] * bool(left) + [name for name in pairs for _ in range(2)] + [right] * bool(right)
    return resolve(devices, owners, bool(left), dummies)


def expand(devices: dict[str, kit.Device], entry: tuple) -> list[tuple]:
    """A floorplan row as drawn rows: name, tie, pieces, lower tracks, upper tracks."""
    name, tie, content, lower, upper = entry
    if isinstance(content, Array):
        names = known(devices, content.devices)
        left, pairs, right = deal(names, [devices[device].ng for device in names])
        count = ceil((2 * len(pairs) + bool(left) + bool(right)) / content.fingers)
        rows = []
        for index in range(count):
            chunk = [device for device in pairs[index * len(pairs) // count:(index + 1) * len(pairs) // count]
                     for _ in range(2)]
            head, tail = (left if index == 0 else ""), (right if index == count - 1 else "")
            owners = [head] * bool(head) + chunk + [tail] * bool(tail)
            rows.append((f"{name}{index}", tie, [resolve(devices, owners, bool(head), True)], lower, upper))
        return rows
    if isinstance(content, Stack):
        groups, count = [[]], 0
        for item in content.runs:
            size = sum(devices[device].ng for device in known(devices, item.devices)) + 2 * item.dummies
            if groups[-1] and count + size > content.fingers:
                groups.append([])
                count = 0
            groups[-1].append(item)
            count += size
        if len(groups) == 1:
            return expand(devices, (name, tie, groups[0], lower, upper))

        # each row keeps the tracks of the nets its own pieces wire
        rows = []
        for index, group in enumerate(groups):
            (row,) = expand(devices, (f"{name}{index}", tie, group, lower, upper))
            stripes = {net for piece in row[2] for net in piece.stripes}
            gates = {gate for piece in row[2] for gate, owner in zip(piece.gates, piece.owners) if owner}
            keep = lambda tracks, nets: " ".join(net for net in tracks.split() if net == "|" or net in nets)
            rows.append((row[0], tie, row[2], keep(lower, stripes), keep(upper, gates)))
        return rows
    if isinstance(content, Mirrored):
        halves, odd = [], []
        for pair in content.pairs:
            names = known(devices, pair)
            for device in names:
                if devices[device].ng % 2:
                    raise SystemExit(f"{device}: the mirrored pair {pair} needs an even finger count, half in each row")
            counts = [devices[device].ng // 2 for device in names]
            halves.append(run(devices, names, False, counts).owners)
            odd.append(sum(count % 2 for count in counts))

        # An odd half puts a lone finger at an end of its row, and a lone finger starts on its drain.
        image = lambda nets: " ".join(IMAGES.get(net, net) for net in nets.split())
        return [(f"{name}_a", tie, [resolve(devices, owners, ends > 0, False) for owners, ends in zip(halves, odd)],
                 lower, upper),
                (f"{name}_b", tie, [resolve(devices, owners[::-1], ends > 1, False)
                                    for owners, ends in zip(halves[::-1], odd[::-1])], image(lower), image(upper))]
    pieces = []
    for item in content:
        if isinstance(item, Resistor):
            device = devices[known(devices, item.device)[0]]
            kit.check_bulk(device)
            ends = sorted(device.nets[:2], key=lambda net: net not in ("vdd", "vss"))
            pieces.append(Piece(*kit.passive(device), ends, [], [device.name]))
        else:
            pieces.append(run(devices, known(devices, item.devices), item.dummies))
    return [(name, tie, pieces, lower, upper)]


def floorplan(devices: dict[str, kit.Device], rows=ROWS, caps=CAPS) -> list[tuple]:
    """The drawn rows; stops unless every device is drawn once with all its fingers."""
    drawn_rows = [row for entry in rows for row in expand(devices, entry)]
    drawn: dict[str, int] = {}
    for _, _, pieces, _, _ in drawn_rows:
        for piece in pieces:
            for name in piece.owners:
                if name:
                    drawn[name] = drawn.get(name, 0) + 1
    for name in caps:
        drawn[name] = drawn.get(name, 0) + 1
    kit.check_placed(devices, drawn)
    return drawn_rows


def check_tracks(rows: list[tuple], ports: list[str]) -> None:
    """Each row's track lists hold exactly the nets its pieces wire, and every net on two tracks or more,
    and every port, has a trunk."""
    trunks = set(TRUNKS.split()) - {"-"}
    seen: dict[str, int] = {}
    for name, tie, pieces, lower, upper in rows:
        tie_net = TIES[tie][0]
        lower = lower.replace("|", " ")
        wanted_lower, wanted_upper = set(), set()
        for piece in pieces:
            if piece.kind == "rppd":
                wanted_lower.add(piece.stripes[0])
                wanted_upper.add(piece.stripes[1])
                continue
            wanted_lower |= set(piece.stripes)
            wanted_upper |= {gate for gate, owner in zip(piece.gates, piece.owners) if owner}
        for listed, wanted, where in ((lower, wanted_lower - {tie_net}, "source and drain"),
                                      (upper, wanted_upper, "gate")):
            if set(listed.split()) - {"-"} != wanted:
                raise SystemExit(f"row {name}: {where} tracks {sorted(set(listed.split()))} "
                                 f"but the devices wire {sorted(wanted)}")
        for net in [tie_net] + [net for net in lower.split() + upper.split() if net != "-"]:
            seen[net] = seen.get(net, 0) + 1
    loose = sorted(net for net, count in seen.items() if count > 1 and net not in trunks)
    missing = sorted(set(ports) - trunks)
    if loose or missing:
        raise SystemExit(f"no trunk for {loose + missing}")
    idle = sorted(trunks - set(seen))
    if idle:
        raise SystemExit(f"trunks without a track: {idle}")


# drawing

def row_width(pieces: list[Piece], variants: dict[str, kit.Variant]) -> float:
    gaps = [RESISTOR_GAP if piece.kind == "rppd" else DEVICE_GAP for piece in pieces]
    return sum(variants[piece.variant].width for piece in pieces) + sum(gaps[:-1])


def lay_tracks(drawing: kit.Drawing, nets: str, y: float, spans: dict[str, list[float]],
               trunks: dict[str, float]) -> tuple[dict[str, float], float]:
    """Metal2 tracks one pitch apart from height y up, each over its own stripes or gates and on to its
    trunk. Returns the height of each and the height above the last."""
    heights = {}
    for net in nets.split():
        if net == "-":
            y += TRACK_PITCH
            continue
        heights[net] = y + TRACK / 2
        xs = spans[net] + ([trunks[net]] if net in trunks else [])
        drawing.box(METAL2, min(xs) - TRACK_END, y, max(xs) + TRACK_END, y + TRACK, net)
        y += TRACK_PITCH
    return heights, y


def dummy_strap(drawing: kit.Drawing, stripe: float, gate: float, top: float) -> None:
    """Metal1 from a dummy's gate contact out to its end stripe, above the active area."""
    head = top + HEAD_GAP + 0.02
    drawing.box(METAL1, min(stripe - STRIPE / 2, gate - GATE_LINE / 2), head,
                max(stripe + STRIPE / 2, gate + GATE_LINE / 2), head + 0.26)
    drawing.box(METAL1, stripe - STRIPE / 2, top - 0.10, stripe + STRIPE / 2, head + 0.26)


def draw_row(drawing: kit.Drawing, row: tuple, width: float, y: float, trunks: dict[str, float],
             tracks: list[tuple[str, float]], fingers: dict[str, list]) -> float:
    """One row from height y: tie, source and drain tracks, devices, gate tracks. Returns the row's top."""
    _, tie, pieces, below, above = row
    tie_net, tie_height = TIES[tie]
    cells = [drawing.variants[piece.variant] for piece in pieces]

    # x of each piece and the stripes and gates of each net
    origins, spans = [], {}
    x = snap((width - row_width(pieces, drawing.variants)) / 2)
    for piece, cell in zip(pieces, cells):
        origins.append(x)
        if piece.kind == "rppd":
            centre = x + (cell.pads[0][0] + cell.pads[0][2]) / 2
            for net in piece.stripes:
                spans.setdefault(net, []).append(centre)
            x += cell.width + RESISTOR_GAP
            continue
        for net, stripe in zip(piece.stripes, cell.stripes):
            spans.setdefault(net, []).append(x + stripe)
        for net, owner, (left, right) in zip(piece.gates, piece.owners, cell.gates):
            if owner:
                spans.setdefault(net, []).append(x + (left + right) / 2)
        x += cell.width + DEVICE_GAP
    last_x = x - DEVICE_GAP

    # tie and its rail
    drawing.place(kit.variant_name(*kit.tie(tie, width, tie_height)), 0, y)
    rail = y + tie_height / 2
    drawing.box(METAL2, 0, rail - TRACK / 2, width, rail + TRACK / 2, tie_net)
    for index in range(int((width - 0.8) / 2.0) + 1):
        drawing.square(kit.VIA1, 0.4 + 2.0 * index, rail, VIA)
    tracks.append((tie_net, rail))

    # source and drain tracks under the devices, then those over their active area
    under, _, over = below.partition("|")
    slots = over.split()
    for piece, cell in zip(pieces, cells):
        reach = [slots.index(net) + 1 for net in piece.stripes if net in slots]
        if reach and (piece.kind == "rppd" or cell.height < max(reach) * TRACK_PITCH + 0.80):
            raise SystemExit(f"row {row[0]}: {max(reach)} tracks do not fit over {piece.owners[0] or piece.owners[1]}")
    y += tie_height + ROW_GAP
    lower, y = lay_tracks(drawing, under, y, spans, trunks)
    base = y + 0.40
    lower |= lay_tracks(drawing, over, base + 0.40, spans, trunks)[0]
    lower[tie_net] = rail
    hanging = set(under.split()) | {tie_net}

    # devices, their gate heads and dummy straps
    tops, heads = [], []
    for piece, cell, x in zip(pieces, cells, origins):
        if piece.kind == "rppd":
            bottom, top = cell.pads
            origin = base - bottom[1]
            drawing.place(cell.cell, x, origin)
            centre = x + (bottom[0] + bottom[2]) / 2
            drawing.box(METAL1, centre - GATE_LINE / 2, lower[piece.stripes[0]] - PATCH_Y / 2,
                        centre + GATE_LINE / 2, base + 0.05)
            if piece.stripes[0] != tie_net:
                drawing.via1(centre, lower[piece.stripes[0]])
            heads.append((centre, origin + top[3] - 0.05, piece.stripes[1]))
            tops.append(origin + top[3])
            fingers.setdefault(piece.owners[0], []).append((centre, base))
            continue
        drawing.place(cell.cell, x, base)
        for net, stripe in zip(piece.stripes, cell.stripes):
            if net in hanging:
                drawing.box(METAL1, x + stripe - STRIPE / 2, lower[net] - PATCH_Y / 2, x + stripe + STRIPE / 2, base)
            if net != tie_net:
                drawing.via1(x + stripe, lower[net])
        top = base + cell.height
        shared = False
        for index, (net, owner, (left, right)) in enumerate(zip(piece.gates, piece.owners, cell.gates)):
            centre = x + (left + right) / 2
            if shared:
                drawing.box(kit.GATPOLY, x + left, top, x + right, top + HEAD_GAP)
                fingers.setdefault(owner, []).append((centre, base))
                shared = False
                continue
            shared = bool(owner) and index + 1 < len(piece.owners) and piece.owners[index + 1] == owner
            if shared:
                # Two neighbouring fingers of one device share a head and contact over the stripe between
                # them, which halves the Metal1 lines up to the gate track and their share of a port.
                other = x + sum(cell.gates[index + 1]) / 2
                drawing.box(kit.GATPOLY, x + left, top, x + right, top + HEAD_GAP)
                drawing.box(kit.GATPOLY, centre - HEAD / 2, top + HEAD_GAP, other + HEAD / 2, top + HEAD_GAP + HEAD)
                drawing.square(kit.CONT, (centre + other) / 2, top + HEAD_GAP + HEAD / 2, kit.CONTACT)
                heads.append(((centre + other) / 2, top + HEAD_GAP + 0.02, net))
                fingers.setdefault(owner, []).append((centre, base))
                continue
            drawing.gate_head(x + left, x + right, top)
            if owner:
                heads.append((centre, top + HEAD_GAP + 0.02, net))
                fingers.setdefault(owner, []).append((centre, base))
            else:
                dummy_strap(drawing, x + cell.stripes[0 if index == 0 else -1], centre, top)
        tops.append(top + HEAD_GAP + HEAD)

    # gate tracks over the devices
    upper, y = lay_tracks(drawing, above, max(tops) + 0.50, spans, trunks)
    for centre, start, net in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper[net] + PATCH_Y / 2)
        drawing.via1(centre, upper[net])

    # One pSD over the row, because the PCells' own pSD would leave gaps under 0.31 um (pSD.b).
    if tie == "ntap1":
        drawing.box(kit.PSD, origins[0] - 0.18, base - 0.30, last_x + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        drawing.box(kit.NWELL, -WELL_MARGIN, rail - tie_height / 2 - WELL_MARGIN, width + WELL_MARGIN,
                    max(tops) + WELL_MARGIN)
    tracks += [(net, lower[net]) for net in below.replace("|", " ").split() if net != "-"]
    tracks += [(net, upper[net]) for net in above.split() if net != "-"]
    return y + ROW_GAP


def draw_capacitor(drawing: kit.Drawing, device: kit.Device, trunks: dict[str, float], y: float,
                   landings: dict[str, list[float]]) -> None:
    """A MIM over the top plate's trunk at height y, its top plate up a stack from that trunk, its bottom
    plate along Metal5 from a stack on the other trunk."""
    variant = drawing.variants[kit.variant_name(*kit.passive(device))]
    top_net, bottom_net = device.nets[:2]
    top_x, bottom_x = trunks[top_net], trunks[bottom_net]
    if bottom_x - top_x < variant.width / 2 + 2.0:
        raise SystemExit(f"{device.name}: the {bottom_net} trunk is too near the {top_net} trunk for its "
                         f"{variant.width:.2f} um plate")
    left = snap(top_x - variant.width / 2)
    drawing.place(variant.cell, left, y)
    stack_y, middle = y - CAP_STACK, snap(y + variant.height / 2)
    drawing.stack(top_x, stack_y, METAL3, TOPMETAL1, top_net)
    drawing.box(TOPMETAL1, top_x - 1.0, stack_y - 1.0, top_x + 1.0, y + variant.height + 0.4)
    drawing.stack(bottom_x, middle, METAL3, METAL5, bottom_net)
    drawing.box(METAL5, left + variant.width, middle - 0.3, bottom_x + 0.3, middle + 0.3)
    landings.setdefault(top_net, []).append(stack_y)
    landings.setdefault(bottom_net, []).append(middle)


def build(output: Path) -> dict:
    """Draws the GDS; returns its size and where every finger of every device went."""
    ports, devices = kit.read_devices(NETLIST, CELL)
    rows = floorplan(devices)
    check_tracks(rows, ports)

    requests = [(piece.kind, piece.params) for row in rows for piece in row[2]]
    requests += [kit.passive(devices[name]) for name in CAPS]
    library, variants = kit.evaluate_pcells(requests)
    width = snap(max(row_width(row[2], variants) for row in rows) + 2 * EDGE)
    slots = TRUNKS.split()
    if TRUNK_PITCH * len(slots) > width:
        width = snap(TRUNK_PITCH * len(slots) + 2 * EDGE)
    ties = [kit.tie(tie, width, TIES[tie][1]) for tie in sorted({row[1] for row in rows})]
    tie_library, tie_variants = kit.evaluate_pcells(ties)
    for cell in tie_library.cells:
        library.add(cell)
    variants.update(tie_variants)
    drawing = kit.Drawing(CELL, library, variants)
    drawing.frame = (WELL_MARGIN, WELL_MARGIN, 1, 1)

    # rows
    first = (width - TRUNK_PITCH * (len(slots) - 1)) / 2
    trunks = {net: snap(first + TRUNK_PITCH * index) for index, net in enumerate(slots) if net != "-"}
    tracks: list[tuple[str, float]] = []
    fingers: dict[str, list] = {}
    starts, y = {}, 0.0
    for row in rows:
        starts[row[0]] = y
        y = draw_row(drawing, row, width, y, trunks, tracks, fingers)

    # ladder capacitors
    landings: dict[str, list[float]] = {}
    for name, row in CAPS.items():
        draw_capacitor(drawing, devices[name], trunks, snap(starts[row] + CAP_STACK + 1.5), landings)
        fingers[name] = [(trunks[devices[name].nets[0]], starts[row])]

    # trunks, and the ports at their top ends
    spans = {}
    for net, x in trunks.items():
        heights = [height for track_net, height in tracks if track_net == net]
        ends = heights + landings.get(net, [])
        low, high = min(ends) - TRACK_END, max(max(ends) + TRACK_END, min(ends) + 0.60)     # M3.d
        drawing.box(METAL3, x - TRUNK / 2, low, x + TRUNK / 2, high, net)
        spans[net] = (x, low, high)
        for height in heights:
            drawing.square(kit.VIA2, x, height, VIA)
        if net in ports:
            drawing.label(net, METAL3, x, max(heights), TRUNK)

    width, height = drawing.write(output)
    return {"width_um": width, "height_um": height, "fingers": fingers, "trunks": spans,
            "rows": {name: start for name, start in starts.items()}}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args()
    build(arguments.output)
    if arguments.plot:
        kit.plot(arguments.output, CELL, arguments.plot,
                 "delay_cell: tails at the foot, pairs and quads,\ncascodes, diodes and source arrays above")


if __name__ == "__main__":
    main()
