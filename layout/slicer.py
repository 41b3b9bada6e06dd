"""Slicer layout: two mirrored halves round the clock, the input pairs in common-centroid quads.

    python3 layout/slicer.py build/gds/slicer.gds [--plot doc/plots/slicer_layout.png] [--netlist FILE]

Every size comes from circuits/slicer.spice. The devices are the kit's PCells, evaluated through
KLayout's Python as for the summing node, and the placement and wiring are drawn with gdstk.

The block is mirrored about a vertical axis. Every device pairs with its mirror image, found from the
port pairs (inp/inn, refp/refn, q/qb) through the netlist, and a device that is its own image sits
on the axis. The rows are, from the bottom: the resistors; the pairs whose gates are the slicer's
inputs, in two rows that hold each device half on the left and half on the right (A C | D B over
B D | C A), so each pair shares its centroid, with the cascodes on their drains halved the same way;
the clocked tail; the pair on the tail in two rows of one PCell each, drains exchanged from one row
to the other; the regenerative core; the output logic. The last two rows hold both kinds, NMOS round
the axis and PMOS outside them in wells of their own, and are drawn upside down.

Each row has its source and drain tracks (Metal2) under or over the active area and its gate tracks
above it. A track slot holds a half-net on the left and its image at the same height on the right, so
the two sides are mirror images down to the last via. A half-net that spans tracks has a vertical
Metal3 trunk, at the mirror place of its image's, and the clock's trunk runs on the axis. A net with
devices on both sides (the latch nodes, for one) crosses the axis once, on a Metal4 strap.
"""

import argparse
import math
import sys
import tempfile
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "slicer.spice"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxlane import spice  # noqa: E402  (the project's netlist reader, from the repository root)
import summer  # noqa: E402  (layers, device records and the kit's PCells, shared with the summing node)
from summer import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PIN, PSD, RESISTOR,  # noqa: E402
                    TEXT, VIA1, VIA2, VIA3, Device, Placed, Variant)

# wiring (um)
TRACK = 0.30
TRACK_PITCH = 0.80
TRUNK = 0.30
TRUNK_PITCH = 0.80
VIA = 0.19
PATCH_X = 0.26
PATCH_Y = 0.31
STRIPE = 0.16
GATE_LINE = 0.26
HEAD = 0.30
HEAD_GAP = 0.18
DEVICE_GAP = 0.60
RESISTOR_GAP = 1.00
AXIS_GAP = 0.60         # active to active across the axis where no device sits on it
AXIS_CLEAR = 0.105      # a half-net's track to the axis, half the Metal2 space
STRAP_PITCH = 0.80
ROW_GAP = 0.50
PTAP = 0.60
NTAP = 1.00
WELL_MARGIN = 0.40
EDGE = 0.60             # outermost trunk or device to the block's side
TRACK_END = 0.25
MAX_HALF_ROW = 12.0     # devices of one kind beyond this width from the axis start a new row
MAX_HALF_MIXED = 16.0
NMOS_TO_WELL = 0.80     # NMOS active to the well of a row that holds both kinds
WELL_TO_PMOS = 0.60
WELL_TO_PTAP = 0.60
WELL_TO_NTAP = 0.40
GRID = 0.005
SUPPLIES = ("vdd", "vss")
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}


def snap(value: float) -> float:
    return round(value / GRID) * GRID


# netlist

def slicer_cells(netlist: Path = NETLIST) -> dict:
    return spice.subcircuits(spice.read_netlist(netlist))


def slicer_devices(cells: dict) -> dict[str, Device]:
    """Every device of the slicer, flat, each of a kind that this layout can draw."""
    if "slicer" not in cells:
        raise SystemExit("the netlist has no subcircuit slicer")
    try:
        devices = summer.flatten(cells, "slicer")
    except ValueError as error:
        raise SystemExit(f"cannot place {error}") from error
    for device in devices:
        if device.model not in KINDS:
            raise SystemExit(f"cannot place {device.name}: this floorplan has no place for a {device.model}")
        if device.m != 1:
            raise SystemExit(f"cannot place {device.name}: m={device.m}; draw the copies as devices of their own")
    return {device.name: device for device in devices}


def port_pairs(ports: list[str]) -> dict[str, str]:
    """Ports that mirror each other (NAMEp and NAMEn, NAME and NAMEb); every other port is its own image."""
    image = {port: port for port in ports}
    for port in ports:
        for other in (port[:-1] + "n" if port.endswith("p") else "", port + "b"):
            if other and other in ports:
                image[port], image[other] = other, port
    return image


@dataclass
class Mirror:
    """The mirror image of every net and device."""
    nets: dict[str, str]
    devices: dict[str, str]

    def net(self, net: str) -> str:
        return self.nets[net] if net else net

    def paired(self, name: str) -> bool:
        return self.devices[name] != name


def terminals(device: Device, swapped: bool = False) -> list[str]:
    """Nets in the order that a mirror image must repeat, drain and source (or the ends) exchanged."""
    nets = list(device.nets)
    if swapped:
        nets[0], nets[2 if device.model != "rppd" else 1] = nets[2 if device.model != "rppd" else 1], nets[0]
    return nets


def find_mirror(devices: dict[str, Device], ports: list[str]) -> Mirror:
    """Pairs every device with the one that mirrors it, from the port pairs inward.

    A device is paired once exactly one other device (or itself), one way round, of the same model and
    size fits the nets already paired; the pass repeats until nothing more pairs. A device left over has no mirror
    image, which this floorplan cannot place.
    """
    nets = port_pairs(ports)
    partner: dict[str, str] = {}

    def fits(first: Device, second: Device, swapped: bool) -> dict[str, str] | None:
        if (first.model, first.w, first.l, first.ng) != (second.model, second.w, second.l, second.ng):
            return None
        found: dict[str, str] = {}
        for a, b in zip(terminals(first), terminals(second, swapped)):
            for x, y in ((a, b), (b, a)):
                known = nets.get(x, found.get(x))
                if known is not None and known != y:
                    return None
                found[x] = y
        return found

    while True:
        progress = False
        for name in sorted(devices):
            if name in partner:
                continue
            device = devices[name]
            if not any(net in nets for net in device.nets):
                continue
            candidates = {}
            for other in sorted(devices):
                if other in partner and other != name:
                    continue
                for swapped in (False, True):
                    found = fits(device, devices[other], swapped)
                    if found is not None:
                        candidates[(other, tuple(sorted(found.items())))] = found
            if len(candidates) == 1:
                (other, _), found = next(iter(candidates.items()))
                partner[name], partner[other] = other, name
                nets.update(found)
                progress = True
        if not progress:
            break
    left = sorted(set(devices) - set(partner))
    if left:
        raise SystemExit(f"cannot place {', '.join(left)}: no mirror image found for it, and this layout draws "
                         "the slicer as two mirrored halves")
    return Mirror(nets, partner)


def input_ports(cells: dict, devices: dict[str, Device], mirror: Mirror) -> list[str]:
    """Ports in mirrored pairs that reach nothing but gates."""
    ports = cells["slicer"].ports
    found = []
    for port in ports:
        if mirror.net(port) == port:
            continue
        uses = [(index, device) for device in devices.values() for index, net in enumerate(device.nets) if net == port]
        if uses and all(device.model != "rppd" and index == 1 for index, device in uses):
            found.append(port)
    return found


def depths(devices: dict[str, Device], starts: list[str]) -> dict[str, int]:
    """Steps from the inputs to each net, through gate to drain, source to drain and across resistors."""
    depth = {net: 0 for net in starts}
    queue = deque(starts)
    while queue:
        net = queue.popleft()
        for device in devices.values():
            if device.model == "rppd":
                ends = device.nets[:2]
                reached = [end for end in ends if end != net] if net in ends else []
            else:
                drain, gate, source = device.nets[:3]
                reached = [drain] if net in (gate, source) else []
            for other in reached:
                if other not in depth and other not in SUPPLIES:
                    depth[other] = depth[net] + 1
                    queue.append(other)
    return depth


# pieces

def mos_piece(device: Device, fingers: int, stripes: list[str], gates: list[str], parts=None) -> Placed:
    summer.check_bulk(device)
    params = {"w": f"{device.finger * fingers:.4g}u", "l": f"{device.l:.4g}u", "ng": fingers}
    return Placed(KINDS[device.model], params, stripes, gates, parts=parts or [(device.name, fingers)])


def whole(device: Device, fingers: int | None = None) -> Placed:
    """A device (or `fingers` of it) as one PCell, source on the outer stripe."""
    fingers = fingers or device.ng
    drain, gate, source = device.nets[:3]
    stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return mos_piece(device, fingers, stripes, [gate] * fingers)


def resistor(device: Device) -> Placed:
    """A resistor standing up, a supply end at the bottom where it has one."""
    flip = device.nets[1] in SUPPLIES and device.nets[0] not in SUPPLIES
    return summer.resistor(device, flip=flip)


def mirrored(placed: Placed, mirror: Mirror) -> Placed:
    """The mirror image of a piece: nets and devices exchanged, drawn reflected."""
    return Placed(placed.kind, dict(placed.params), [mirror.net(net) for net in placed.stripes],
                  [mirror.net(net) for net in placed.gates], tuple(mirror.net(net) for net in placed.ends),
                  [(mirror.devices[name], fingers) for name, fingers in placed.parts])


def on_axis(placed: Placed, mirror: Mirror) -> bool:
    """True where a piece drawn across the axis is its own mirror image."""
    return ([mirror.net(net) for net in reversed(placed.stripes)] == placed.stripes
            and [mirror.net(net) for net in reversed(placed.gates)] == placed.gates)


def left_piece(pair: tuple[Device, Device]) -> Placed:
    """The piece that a pair puts left of the axis: a whole device, or half of one that is its own image."""
    first, second = pair
    return whole(first, first.ng // 2) if first is second else whole(first)


def pair_on_source(first: Device, second: Device, fingers: int) -> Placed:
    """Two mirrored devices on one source in one PCell straddling the axis, `fingers` of each.

    The first device's fingers lie left of the axis and the second's right of it, the shared source
    on the middle stripe.
    """
    source = first.nets[2]
    stripes = [source if (fingers - index) % 2 == 0 else first.nets[0] for index in range(fingers + 1)]
    stripes += [source if index % 2 == 0 else second.nets[0] for index in range(1, fingers + 1)]
    return mos_piece(first, 2 * fingers, stripes, [first.nets[1]] * fingers + [second.nets[1]] * fingers,
                     parts=[(first.name, fingers), (second.name, fingers)])


# floorplan

@dataclass
class Row:
    """Pieces left of the axis from the side inward, mirrored on the right, and at most one on the axis."""
    name: str
    tie: str                                # nmos: substrate tie; pmos: well tie
    left: list[Placed] = field(default_factory=list)
    centre: Placed | None = None
    tie_at: str = "bottom"                  # or "top", or "none" where the row below has its well tie on top
    flipped: bool = False                   # drawn upside down, gate tracks under the devices

    def pieces(self, mirror: Mirror) -> list[tuple[Placed, int]]:
        """Every piece with its side: -1 left, 0 on the axis, 1 right (drawn reflected)."""
        found = [(placed, -1) for placed in self.left] + [(mirrored(placed, mirror), 1) for placed in self.left]
        if self.centre is not None:
            found.append((self.centre, 0))
        return found


def estimated_width(placed: Placed) -> float:
    if placed.kind == "rppd":
        return 1.0 + RESISTOR_GAP
    length = float(placed.params["l"].rstrip("u"))
    return placed.params["ng"] * (length + 0.38) + 0.3 + DEVICE_GAP


def fill_rows(name: str, tie: str, pieces: list[Placed], centres: list[Placed], limit: float = MAX_HALF_ROW) -> list[Row]:
    """Rows of pieces from the axis outward, each row up to `limit` wide, one centre piece a row.

    A row of both kinds (tie "mixed") gets the tie of its one kind where a split leaves it only one.
    """
    rows: list[Row] = []
    current, width = None, 0.0
    for placed in pieces:
        size = estimated_width(placed)
        if current is None or (current.left and width + size > limit):
            current, width = Row(f"{name}{len(rows)}", tie), 0.0
            rows.append(current)
        current.left.insert(0, placed)
        width += size
    for index, placed in enumerate(centres):
        if index >= len(rows):
            rows.append(Row(f"{name}{len(rows)}", tie))
        rows[index].centre = placed
    for row in rows:
        kinds = {placed.kind for placed in row.left + ([row.centre] if row.centre else [])}
        if tie == "mixed" and len(kinds) == 1:
            row.tie = kinds.pop()
    return rows


def left_of(pair: tuple[Device, Device], left_nets: set[str], mirror: Mirror) -> tuple[Device, Device]:
    """The pair with the device on the left first: the one whose drain is a left net, or failing that
    (a drain on the axis) whose gate is."""
    first, second = pair
    drain, gate = first.nets[:2]
    on_left = drain in left_nets if mirror.net(drain) != drain else gate in left_nets
    return (first, second) if on_left else (second, first)


def sides(devices: dict[str, Device], mirror: Mirror, starts: list[str]) -> set[str]:
    """Nets drawn on the left: the first input and what it reaches, each net's image on the right."""
    left: set[str] = set()
    right: set[str] = set()
    queue = deque(starts[:1])
    left.update(starts[:1])
    right.update(mirror.net(net) for net in starts[:1])
    while queue:
        net = queue.popleft()
        side = left if net in left else right
        for device in devices.values():
            if net not in device.nets:
                continue
            for other in device.nets[:3]:
                if other in left or other in right or mirror.net(other) == other:
                    continue
                side.add(other)
                (right if side is left else left).add(mirror.net(other))
                queue.append(other)
    for net in sorted(mirror.nets):
        if net not in left and net not in right and mirror.net(net) != net:
            left.add(net)
            right.add(mirror.net(net))
    return left


def floorplan(devices: dict[str, Device], cells: dict, mirror: Mirror | None = None) -> list[Row]:
    """The rows from the bottom up."""
    ports = cells["slicer"].ports
    mirror = mirror or find_mirror(devices, ports)
    inputs = input_ports(cells, devices, mirror)
    if not inputs:
        raise SystemExit("no input pair: no mirrored ports that reach gates alone")
    left_nets = sides(devices, mirror, inputs)
    depth = depths(devices, inputs)
    pairs = sorted({tuple(sorted((name, mirror.devices[name]))) for name in devices if mirror.paired(name)})
    pairs = [left_of((devices[a], devices[b]), left_nets, mirror) for a, b in pairs]
    singles = [devices[name] for name in sorted(devices) if not mirror.paired(name)]
    # A device that is its own image with drain and source exchanged, and an even finger count, is
    # drawn as two mirrored halves; on the axis its stripes would not mirror.
    halved = [device for device in singles if device.model != "rppd" and device.ng % 2 == 0
              and not on_axis(whole(device), mirror)]
    pairs += [(device, device) for device in halved]
    singles = [device for device in singles if device not in halved]
    placed: set[str] = set()
    rows: list[Row] = []

    # resistors
    resistors = [pair for pair in pairs if pair[0].model == "rppd"]
    resistors.sort(key=lambda pair: (depth.get(pair[0].nets[0], 99) + depth.get(pair[0].nets[1], 99), pair[0].name))
    # The row of the paired resistors goes last, so their upper ends lie right under the quads.
    rows += fill_rows("resistors", "nmos", [resistor(first) for first, _ in resistors],
                      [resistor(device) for device in singles if device.model == "rppd"])[::-1]
    placed |= {device.name for pair in resistors for device in pair}
    placed |= {device.name for device in singles if device.model == "rppd"}

    # pairs on the inputs: each device half on either side, in two rows
    quads = [pair for pair in pairs if pair[0].model != "rppd" and pair[0].nets[1] in inputs + [mirror.net(net) for net in inputs]]
    quads.sort(key=lambda pair: (inputs.index(pair[0].nets[1]) if pair[0].nets[1] in inputs
                                 else inputs.index(mirror.net(pair[0].nets[1])), pair[0].name))
    for kind in ("nmos", "pmos"):
        group = [pair for pair in quads if KINDS[pair[0].model] == kind]
        if not group:
            continue
        lower = [first for first, _ in group]
        upper = [second for _, second in group]

        # A cascode on the quad's drains is halved the same way, each half at the outer end of the
        # row whose left side holds its source, so the drains between them stay within one row.
        drains = {device.nets[0] for device in lower}
        cascodes = [pair for pair in pairs if pair[0] is not pair[1] and pair[0].name not in placed
                    and pair not in group and KINDS.get(pair[0].model) == kind
                    and {device.nets[2] for device in pair} <= drains | {mirror.net(net) for net in drains}]
        for first, second in cascodes:
            if first.nets[2] not in drains:
                first, second = second, first
            lower.insert(0, first)
            upper.insert(0, second)
        for device in lower:
            if device.ng % 2:
                raise SystemExit(f"cannot place {device.name}: {device.ng} fingers do not split into the two rows of "
                                 "its common-centroid quad")
        rows.append(Row(f"inputs_{kind}_a", kind, [whole(device, device.ng // 2) for device in lower]))
        rows.append(Row(f"inputs_{kind}_b", kind, [whole(device, device.ng // 2) for device in upper]))
        placed |= {device.name for device in lower + upper}

        # a capacitor on the cascodes' gate, halved at the outer end of the second row
        gates = {first.nets[1] for first, _ in cascodes}
        for device in singles:
            if (KINDS.get(device.model) == kind and device.nets[1] in gates and device.nets[0] in SUPPLIES
                    and device.nets[2] in SUPPLIES and device.ng % 2 == 0):
                rows[-1].left.insert(0, whole(device, device.ng // 2))
                placed.add(device.name)

    # pairs on a shared source of their own, each under the clocked device(s) that feed it
    shared = {}
    for first, second in pairs:
        source = first.nets[2]
        if first is second or first.name in placed or first.model == "rppd":
            continue
        if source in SUPPLIES or mirror.net(source) != source:
            continue
        if first.nets[2] != second.nets[2]:
            continue
        shared.setdefault(source, []).append((first, second))
    shared_pairs = []
    for source, group in sorted(shared.items()):
        shared_pairs += group
        if len(group) != 1:
            names = ", ".join(device.name for pair in group for device in pair)
            raise SystemExit(f"cannot place {names}: more than one pair on {source}")
        first, second = group[0]
        if first.ng % 2:
            raise SystemExit(f"cannot place {first.name}: {first.ng} fingers do not split into the two rows of "
                             "its common-centroid quad")
        kind = KINDS[first.model]
        feeds = [device for device in singles if device.model == first.model and source in (device.nets[0], device.nets[2])]
        for device in feeds:
            rows.append(Row(f"tail_{device.name}", kind, centre=whole(device)))
            placed.add(device.name)
        rows.append(Row(f"pair_{source}_a", kind, centre=pair_on_source(first, second, first.ng // 2)))
        rows.append(Row(f"pair_{source}_b", kind, centre=pair_on_source(second, first, first.ng // 2)))
        placed |= {first.name, second.name}

    # The regenerative core (every device on the drains of the pair on the tail, or on the nets one
    # device above them) takes one row next to the pair and the logic behind it the next, each with
    # its NMOS round the axis and its PMOS outside them in wells of their own, so that the latch nodes
    # stay within one row and need no trunk.
    mos = [device for device in devices.values() if device.model != "rppd"]
    core = {device.nets[0] for pair in shared_pairs for device in pair}
    core |= {device.nets[0] for device in mos if device.nets[2] in core}
    core -= set(SUPPLIES)
    rank = criticality(devices, mirror)
    for stage in ("core", "logic"):
        def wanted(device: Device, model: str) -> bool:
            touches = any(net in core for net in device.nets[:3])
            return device.model == model and device.name not in placed and touches == (stage == "core")

        pieces, centres = {}, {}
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            rest = [pair for pair in pairs if wanted(pair[0], model)]
            if stage == "logic":
                # Each logic device sits beside the net on its gate, so the inverters' outputs
                # stay on their own side and only q and qb cross the axis.
                rest = [pair if mirror.net(pair[0].nets[1]) == pair[0].nets[1] or pair[0].nets[1] in left_nets
                        else pair[::-1] for pair in rest]
            rest.sort(key=lambda pair: (min(rank.get(net, 2) for net in pair[0].nets[:2]),
                                        rank.get(pair[0].nets[0], 2), depth.get(pair[0].nets[0], 99), pair[0].name))
            if stage == "logic":
                # The inverters that drive gates within the row go next to the well boundary, the
                # NMOS one outermost and the PMOS one innermost, with the devices they drive beside
                # them and the keepers furthest off.
                def keeper(device: Device) -> bool:
                    return mirror.net(device.nets[1]) == device.nets[0]

                gated = {device.nets[1] for pair in pairs for device in pair
                         if device.name not in placed and device.model != "rppd" and not keeper(device)}

                def feeds(device: Device) -> bool:
                    return device.nets[0] in gated | {mirror.net(net) for net in gated}

                if model == "sg13_lv_nmos":
                    rest.sort(key=lambda pair: (not keeper(pair[0]), feeds(pair[0])))
                else:
                    rest.sort(key=lambda pair: (not feeds(pair[0]), keeper(pair[0])))
            pieces[model] = [left_piece(pair) for pair in rest]
            centres[model] = [whole(device) for device in singles if wanted(device, model)]
            placed |= {device.name for pair in rest for device in pair}
            placed |= {device.name for device in singles if wanted(device, model)}
        mixed = fill_rows(f"{stage}_", "mixed", pieces["sg13_lv_nmos"] + pieces["sg13_lv_pmos"],
                          centres["sg13_lv_nmos"], MAX_HALF_MIXED)
        # These rows are drawn upside down. The core's drain tracks (the buffers' outputs) then lie
        # on its top, right under the logic's gate tracks, and the core's clock gates face the tail.
        for row in mixed:
            row.flipped = True
        rows += mixed
        # a PMOS on the axis would sit among the NMOS, so it gets a row of its own
        rows += fill_rows(f"{stage}_pmos_", "pmos", [], centres["sg13_lv_pmos"])

    left = sorted(set(devices) - placed)
    if left:
        raise SystemExit(f"cannot place {', '.join(left)}: no row of this floorplan takes it")
    return rows


def check_drawn(devices: dict[str, Device], rows: list[Row], mirror: Mirror) -> None:
    """Every device of the netlist is drawn once, with all of its fingers."""
    drawn: dict[str, int] = {}
    for row in rows:
        for placed, _ in row.pieces(mirror):
            for name, fingers in placed.parts:
                drawn[name] = drawn.get(name, 0) + fingers
    for name, device in devices.items():
        expected = 1 if device.model == "rppd" else device.ng
        if drawn.get(name, 0) != expected:
            raise SystemExit(f"{name}: {drawn.get(name, 0)} of {expected} fingers drawn")
    extra = set(drawn) - set(devices)
    if extra:
        raise SystemExit(f"drawn but not in the netlist: {sorted(extra)}")


# drawing

class Drawing:
    def __init__(self, library: gdstk.Library, variants: dict[str, Variant]):
        self.library = library
        self.variants = variants
        self.cells = {cell.name: cell for cell in library.cells}
        self.top = gdstk.Cell("slicer")
        self.shapes: list[tuple[tuple, str, tuple]] = []    # layer, net, box of the wiring checked for shorts

    def box(self, layer, x0, y0, x1, y1, net: str = "") -> None:
        corners = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))
        if net:
            self.shapes.append((layer, net, corners))

    def square(self, layer, x, y, size, net: str = "") -> None:
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def place(self, name: str, x: float, y: float, reflected: bool = False) -> None:
        """A PCell with its origin at (x, y), reflected about its origin's vertical where asked."""
        self.top.add(gdstk.Reference(self.cells[name], (snap(x), snap(y)), rotation=math.pi if reflected else 0,
                                     x_reflection=reflected))

    def via1(self, x: float, y: float) -> None:
        self.box(METAL1, x - PATCH_X / 2, y - PATCH_Y / 2, x + PATCH_X / 2, y + PATCH_Y / 2)
        self.square(VIA1, x, y, VIA)

    def label(self, net: str, layer, x: float, y: float, size: float = TRACK) -> None:
        self.box((layer[0], PIN), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


Half = tuple[str, int]     # a net and its side: -1 left, 1 right, 0 for a net that is its own image


@dataclass
class Spot:
    """A piece where it is drawn: its origin, and the x of each stripe, gate and resistor end."""
    placed: Placed
    side: int
    origin: float
    stripes: list[float] = field(default_factory=list)
    gates: list[tuple[float, float]] = field(default_factory=list)
    ends: float = 0.0


@dataclass
class Layout:
    """A row as drawn: its spots, the slots of its two bands and the height of every track.

    A slot of a band holds a left half-net and its image on the right at the same height, so the
    two sides of the block are mirror images down to the last track.
    """
    row: Row
    spots: list[Spot]
    tie_net: str
    lower: list[Half]               # slots from the bottom, each a left half-net or a net of its own image
    upper: list[Half]
    lower_links: dict[Half, list[float]]
    upper_links: dict[Half, list[float]]
    half_width: float
    well: float = 0.0               # inner edge of the wells of a row of both kinds
    tracks: dict[Half, list[float]] = field(default_factory=dict)


def gap(inner: Placed, outer: Placed) -> float:
    """Active to active between two pieces of a row, the outer one further from the axis."""
    if "rppd" in (inner.kind, outer.kind):
        return RESISTOR_GAP
    if inner.kind != outer.kind:
        return NMOS_TO_WELL + WELL_TO_PMOS
    return DEVICE_GAP


def spots(row: Row, variants: dict[str, Variant], mirror: Mirror) -> list[Spot]:
    """Origins from the axis outward, the right side the reflection of the left."""
    found = []
    kinds = {placed.kind for placed in row.left}
    inner = -(RESISTOR_GAP if "rppd" in kinds else AXIS_GAP) / 2
    previous = None
    if row.centre is not None:
        variant = variants[row.centre.variant]
        origin = -variant.width / 2
        found.append(Spot(row.centre, 0, origin))
        inner = origin
        previous = row.centre
    for placed in reversed(row.left):
        variant = variants[placed.variant]
        if previous is not None:
            inner -= gap(previous, placed)
        origin = inner - variant.width
        found.append(Spot(placed, -1, origin))
        found.append(Spot(mirrored(placed, mirror), 1, -origin))
        inner = origin
        previous = placed
    for spot in found:
        variant = variants[spot.placed.variant]
        sign = -1 if spot.side > 0 else 1
        spot.stripes = [spot.origin + sign * x for x in variant.stripes]
        spot.gates = [tuple(sorted((spot.origin + sign * a, spot.origin + sign * b))) for a, b in variant.gates]
        if spot.placed.kind == "rppd":
            spot.ends = spot.origin + sign * (variant.pads[0][0] + variant.pads[0][2]) / 2
    return found


def criticality(devices: dict[str, Device], mirror: Mirror) -> dict[str, int]:
    """0 for the latch nodes (drains of a cross-coupled pair off the supplies), 1 for their sources."""
    rank = {}
    for device in devices.values():
        drain, gate, source = device.nets[:3]
        if device.model != "rppd" and mirror.paired(device.name) and gate == mirror.net(drain) and source not in SUPPLIES:
            rank[drain] = 0
            rank.setdefault(source, 1)
    return rank


def half_net(net: str, x: float, mirror: Mirror) -> Half:
    if mirror.net(net) == net:
        return (net, 0)
    return (net, -1 if x <= 0 else 1)


def image(item: Half, mirror: Mirror) -> Half:
    net, side = item
    return (mirror.net(net), -side)


def slot_of(item: Half, mirror: Mirror) -> Half:
    """The slot that a half-net takes: its own on the left, its image's on the right."""
    return item if item[1] <= 0 else image(item, mirror)


def order_slots(links: dict[Half, list[float]], mirror: Mirror, rank: dict[str, int], nearest_last: bool) -> list[Half]:
    """Slots of a band, the latch nodes nearest the devices."""
    def level(item: Half) -> int:
        return rank.get(item[0], rank.get(mirror.net(item[0]), 2))

    slots = sorted({slot_of(item, mirror) for item in links}, key=lambda item: (-level(item), item[1] != 0, item[0]))
    return slots if nearest_last else slots[::-1]


def row_layout(row: Row, variants: dict[str, Variant], mirror: Mirror, rank: dict[str, int]) -> Layout:
    found = spots(row, variants, mirror)
    tie_net = {"nmos": "vss", "pmos": "vdd", "mixed": "vss"}[row.tie]
    lower: dict[Half, list[float]] = {}
    upper: dict[Half, list[float]] = {}
    for spot in found:
        placed = spot.placed
        if placed.kind == "rppd":
            lower.setdefault(half_net(placed.ends[0], spot.ends, mirror), []).append(spot.ends)
            upper.setdefault(half_net(placed.ends[1], spot.ends, mirror), []).append(spot.ends)
            continue
        for net, x in zip(placed.stripes, spot.stripes):
            if net != tie_net or row.tie_at != "bottom":
                lower.setdefault(half_net(net, x, mirror), []).append(x)
        for net, (a, b) in zip(placed.gates, spot.gates):
            upper.setdefault(half_net(net, (a + b) / 2, mirror), []).append((a + b) / 2)
    half_width = max(max(abs(spot.origin), abs(spot.origin + variants[spot.placed.variant].width)) for spot in found)
    well = 0.0
    if row.tie == "mixed":
        well = max(abs(spot.origin) for spot in found if spot.placed.kind == "nmos") + NMOS_TO_WELL
    return Layout(row, found, tie_net, order_slots(lower, mirror, rank, True), order_slots(upper, mirror, rank, False),
                  lower, upper, half_width, well)


def plan_trunks(layouts: list[Layout], mirror: Mirror, clocks: list[str], rank: dict[str, int]) -> dict[Half, list[float]]:
    """x of the trunks of every half-net with tracks in more than one band, or on both sides.

    A half-net and its image take mirror places, and a net that is its own image takes the axis (the
    clock) or two mirror places. Trunks whose rows do not overlap share a place. Each trunk goes as
    near its half-net's innermost stripe or gate as it can, which keeps the straps short; the clock
    goes first, then the latch nodes, then the rest by their height, the supplies last and outermost.
    """
    count: dict[Half, int] = {}
    rows: dict[str, list[int]] = {}
    xs: dict[Half, list[float]] = {}
    for index, layout in enumerate(layouts):
        tie = [(layout.tie_net, 0)] if layout.row.tie_at != "none" else []
        for item in tie + list(layout.lower_links) + list(layout.upper_links):
            count[item] = count.get(item, 0) + 1
            rows.setdefault(item[0], []).append(index)
        for links in (layout.lower_links, layout.upper_links):
            for item, found in links.items():
                xs.setdefault(item, []).extend(found)
    crossing = {net for net, side in count if side == -1 and (net, 1) in count}
    entities = []
    for item in count:
        net, side = item
        if side == 0 and count[item] > 1:
            entities.append(item)
        elif side == -1 and (count[item] > 1 or net in crossing):
            entities.append(item)
        elif side == 1 and (count[item] > 1 or net in crossing) and image(item, mirror) not in count:
            raise SystemExit(f"{net} has a right half without its image on the left")

    def extent(item: Half) -> tuple[int, int]:
        found = rows[item[0]] + rows[mirror.net(item[0])]
        return min(found), max(found)

    def inner(item: Half) -> float:
        found = xs.get(item, [])
        return min(abs(x) for x in found) if found else 0.0

    def critical(item: Half) -> bool:
        return rank.get(item[0], rank.get(mirror.net(item[0]), 2)) == 0

    axis = [item for item in entities if item[0] in clocks and item[1] == 0]
    supplies = [item for item in entities if item[0] in SUPPLIES]
    rest = sorted((item for item in entities if item not in axis and item not in supplies),
                  key=lambda item: (not critical(item), extent(item)[1] - extent(item)[0], item))
    slots: dict[int, list[tuple[int, int]]] = {}
    trunks: dict[Half, list[float]] = {}

    def free(slot: int, low: int, high: int) -> bool:
        return all(high < other_low or low > other_high for other_low, other_high in slots.get(slot, []))

    for item in axis + rest + supplies:
        low, high = extent(item)
        candidates = [slot for slot in range(0 if item in axis else 1, 400) if free(slot, low, high)]
        if item in axis and candidates[0] != 0:
            raise SystemExit(f"the clock {item[0]} cannot take the axis")
        wanted = 0 if item in axis else round(inner(item) / TRUNK_PITCH)
        if item in supplies:
            wanted = max(slots, default=0) + 1
        slot = min(candidates, key=lambda slot: (abs(slot - wanted), slot))
        slots.setdefault(slot, []).append((low, high))
        x = slot * TRUNK_PITCH
        if item in axis:
            trunks[item] = [0.0]
        elif item[1] == 0:
            trunks[item] = [-x, x]
        else:
            trunks[item], trunks[image(item, mirror)] = [-x], [x]
    return trunks


def tie_cell(tie: str, width: float) -> tuple[str, str, dict]:
    return summer.tie_cell(tie, width)


def lay_tracks(drawing: Drawing, layout: Layout, slots: list[Half], links: dict[Half, list[float]], y: float,
               trunks: dict[Half, list[float]], mirror: Mirror) -> tuple[dict[Half, float], float]:
    """Metal2 tracks from height y up, one slot a pitch. A slot's left half-net runs over its stripes
    and gates on the left and on to its trunk, and its image likewise on the right; a net that is its
    own image runs across. Returns the height of each half-net's track and the height above the last slot."""
    heights = {}
    for slot in slots:
        middle = y + TRACK / 2
        for item in ([slot] if slot[1] == 0 else [slot, image(slot, mirror)]):
            if item not in links:
                continue
            found = links[item] + trunks.get(item, [])
            left, right = min(found) - TRACK_END, max(found) + TRACK_END
            if item[1] < 0:
                right = min(right, -AXIS_CLEAR)
            elif item[1] > 0:
                left = max(left, AXIS_CLEAR)
            if left > min(found) - VIA / 2 - 0.05 or right < max(found) + VIA / 2 + 0.05:
                raise SystemExit(f"{item[0]}: a stripe or gate lies too near the axis for its track")
            drawing.box(METAL2, left, middle - TRACK / 2, right, middle + TRACK / 2, item[0])
            layout.tracks.setdefault(item, []).append(middle)
            heights[item] = middle
        y += TRACK_PITCH
    return heights, y


def draw_row(drawing: Drawing, layout: Layout, y: float, half_width: float, trunks: dict[Half, list[float]],
             mirror: Mirror) -> float:
    """Draws one row from height y across the block; returns the row's top."""
    variants = drawing.variants
    row = layout.row
    tie_net = layout.tie_net

    # tie under the tracks (or over them), vias on it at mirror places
    # A row of both kinds has a substrate tie under its NMOS and well ties under its PMOS, and its
    # strip of Metal2 carries vss over both; the PMOS sources reach the well ties and a vdd track.
    height = PTAP if row.tie == "nmos" else NTAP
    tie_y: dict[Half, float] = {}
    down: dict[Half, float] = {}
    row_bottom = y

    def tie(y: float) -> None:
        middle = y + height / 2
        reach = half_width
        if row.tie == "mixed":
            reach = layout.well - WELL_TO_PTAP
            drawing.place(tie_cell("nmos", 2 * reach)[0], -reach, middle - PTAP / 2)
            outer = half_width - layout.well - WELL_TO_NTAP
            drawing.place(tie_cell("pmos", outer)[0], layout.well + WELL_TO_NTAP, y)
            drawing.place(tie_cell("pmos", outer)[0], -half_width, y)
            down[("vdd", 0)] = middle
        else:
            drawing.place(tie_cell(row.tie, 2 * half_width)[0], -half_width, y)
        drawing.box(METAL2, -half_width, middle - TRACK / 2, half_width, middle + TRACK / 2, tie_net)
        layout.tracks.setdefault((tie_net, 0), []).append(middle)
        for index in range(int((reach - 0.4) / 2.0) + 1):
            for x in {-2.0 * index, 2.0 * index}:
                drawing.square(VIA1, x, middle, VIA)
        if row.tie_at == "bottom":
            tie_y[(tie_net, 0)] = middle

    if row.tie_at == "bottom":
        tie(y)
        y += height + ROW_GAP

    # source and drain tracks, over the active area where every device is tall enough
    mos = [spot for spot in layout.spots if spot.placed.kind != "rppd"]
    heights = [variants[spot.placed.variant].height for spot in mos]
    over = len(mos) == len(layout.spots) and min(heights) >= len(layout.lower) * TRACK_PITCH + 0.8
    if over:
        base = y + 0.40
        lower_y, _ = lay_tracks(drawing, layout, layout.lower, layout.lower_links, base + 0.40, trunks, mirror)
    else:
        lower_y, y = lay_tracks(drawing, layout, layout.lower, layout.lower_links, y, trunks, mirror)
        base = y + 0.40
    lower_y |= tie_y

    # devices
    tops = []
    heads = []      # x, y from, net of the Metal1 lines up to a gate track
    # Resistors are aligned at the top, so the long Metal1 runs beside a taller resistor go to their
    # lower ends (a supply where they have one) and the signal ends stay next to their tracks.
    reach = max((variants[spot.placed.variant].pads[1][3] - variants[spot.placed.variant].pads[0][1]
                 for spot in layout.spots if spot.placed.kind == "rppd"), default=0.0)
    for spot in layout.spots:
        placed = spot.placed
        variant = variants[placed.variant]
        if placed.kind == "rppd":
            bottom_pad, top_pad = variant.pads
            origin_y = base - bottom_pad[1] + snap(reach - (top_pad[3] - bottom_pad[1]))
            drawing.place(variant.cell, spot.origin, origin_y, spot.side > 0)
            bottom = half_net(placed.ends[0], spot.ends, mirror)
            drawing.box(METAL1, spot.ends - GATE_LINE / 2, lower_y[bottom] - PATCH_Y / 2, spot.ends + GATE_LINE / 2,
                        origin_y + bottom_pad[1] + 0.05, bottom[0])
            if bottom not in tie_y:
                drawing.via1(spot.ends, lower_y[bottom])
            heads.append((spot.ends, origin_y + top_pad[3] - 0.05, half_net(placed.ends[1], spot.ends, mirror)))
            tops.append(origin_y + top_pad[3])
            continue
        drawing.place(variant.cell, spot.origin, base, spot.side > 0)
        for net, x in zip(placed.stripes, spot.stripes):
            item = half_net(net, x, mirror)
            if item in tie_y or item in down or not over:
                drawing.box(METAL1, x - STRIPE / 2, down.get(item, lower_y[item]) - PATCH_Y / 2, x + STRIPE / 2, base, net)
            if item not in tie_y:
                drawing.via1(x, lower_y[item])
        top = base + variant.height
        for net, (left, right) in zip(placed.gates, spot.gates):
            centre = (left + right) / 2
            half = max(HEAD, right - left) / 2
            drawing.box(GATPOLY, left, top, right, top + HEAD_GAP)
            drawing.box(GATPOLY, centre - half, top + HEAD_GAP, centre + half, top + HEAD_GAP + HEAD)
            drawing.square(CONT, centre, top + HEAD_GAP + HEAD / 2, 0.16)
            heads.append((centre, top + HEAD_GAP + 0.02, half_net(net, centre, mirror)))
        tops.append(top + HEAD_GAP + HEAD)

    # gate tracks and the resistors' upper ends
    upper_y, y = lay_tracks(drawing, layout, layout.upper, layout.upper_links, max(tops) + 0.50, trunks, mirror)
    for centre, start, item in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper_y[item] + PATCH_Y / 2, item[0])
        drawing.via1(centre, upper_y[item])

    top = y + ROW_GAP
    if row.tie_at == "top":
        tie(top)
        top += height + ROW_GAP
    if row.tie == "mixed":
        pmos = [spot for spot in mos if spot.placed.kind == "pmos"]
        edge = max(max(abs(spot.origin), abs(spot.origin + variants[spot.placed.variant].width)) for spot in pmos)
        active_top = max(base + variants[spot.placed.variant].height for spot in pmos)
        for sign in (-1, 1):
            drawing.box(PSD, sign * (layout.well + WELL_TO_PMOS - 0.18), base - 0.30, sign * (edge + 0.18),
                        active_top + 0.30)
            drawing.box(NWELL, sign * layout.well, row_bottom - WELL_MARGIN, sign * (half_width + WELL_MARGIN),
                        active_top + HEAD_GAP + HEAD + WELL_MARGIN)
    if row.tie == "pmos":
        # one pSD over the row, as the PCells' own pSD would leave gaps under 0.31 um (pSD.b)
        edge = max(abs(spot.origin) + variants[spot.placed.variant].width for spot in mos)
        drawing.box(PSD, -edge - 0.18, base - 0.30, edge + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        # a row without a tie joins the well of the row below, whose tie lies on top
        well_bottom = row_bottom - WELL_MARGIN - (ROW_GAP if row.tie_at == "none" else 0.0)
        well_top = top - ROW_GAP + WELL_MARGIN if row.tie_at == "top" else max(tops) + WELL_MARGIN
        drawing.box(NWELL, -half_width - WELL_MARGIN, well_bottom, half_width + WELL_MARGIN, well_top)
    return top


def draw_flipped(drawing: Drawing, layout: Layout, y: float, half_width: float, trunks: dict[Half, list[float]],
                 mirror: Mirror) -> float:
    """Draws one row from height y, reflected about its own middle; returns the row's top."""
    counts = len(drawing.top.polygons), len(drawing.top.references), len(drawing.shapes)
    top = draw_row(drawing, layout, y, half_width, trunks, mirror)
    total = snap(y + top)
    for polygon in drawing.top.polygons[counts[0]:]:
        polygon.mirror((0, total / 2), (1, total / 2))
    for reference in drawing.top.references[counts[1]:]:
        reference.origin = (reference.origin[0], snap(total - reference.origin[1]))
        reference.rotation = -reference.rotation
        reference.x_reflection = not reference.x_reflection
    drawing.shapes[counts[2]:] = [(layer, net, (x0, snap(total - y1), x1, snap(total - y0)))
                                  for layer, net, (x0, y0, x1, y1) in drawing.shapes[counts[2]:]]
    for item, heights in layout.tracks.items():
        layout.tracks[item] = [total - height for height in heights]
    return total - y


@dataclass
class Plan:
    cells: dict
    devices: dict[str, Device]
    mirror: Mirror
    rows: list[Row]


def plan(netlist: Path = NETLIST) -> Plan:
    cells = slicer_cells(netlist)
    devices = slicer_devices(cells)
    mirror = find_mirror(devices, cells["slicer"].ports)
    rows = floorplan(devices, cells, mirror)
    check_drawn(devices, rows, mirror)
    # A PMOS row on an NMOS row has its well tie on top, so their tracks meet with no tie between,
    # and a PMOS row on that shares its well.
    for below, row in zip(rows, rows[1:]):
        if row.tie == "pmos" and below.tie == "nmos":
            row.tie_at = "top"
        elif row.tie == "pmos" and below.tie == "pmos" and below.tie_at == "top":
            row.tie_at = "none"
    return Plan(cells, devices, mirror, rows)


def build(output: Path, netlist: Path = NETLIST) -> Drawing:
    layout_plan = plan(netlist)
    mirror, rows = layout_plan.mirror, layout_plan.rows
    ports = layout_plan.cells["slicer"].ports
    clocks = [port for port in ports if mirror.net(port) == port and port not in SUPPLIES]

    requests = {}
    for row in rows:
        for placed, _ in row.pieces(mirror):
            requests[placed.variant] = (placed.kind, placed.params)
    with tempfile.TemporaryDirectory() as folder:
        library, variants = summer.evaluate_pcells(requests, Path(folder))
        rank = criticality(layout_plan.devices, mirror)
        layouts = [row_layout(row, variants, mirror, rank) for row in rows]
        trunks = plan_trunks(layouts, mirror, clocks, rank)
        outermost = max(abs(x) for xs in trunks.values() for x in xs)
        half_width = snap(max(max(layout.half_width for layout in layouts), outermost) + EDGE)
        ties = {}
        for layout in layouts:
            if layout.row.tie == "mixed":
                widths = [("nmos", 2 * (layout.well - WELL_TO_PTAP)), ("pmos", half_width - layout.well - WELL_TO_NTAP)]
            else:
                widths = [(layout.row.tie, 2 * half_width)]
            for kind, width in widths:
                name, pcell, params = tie_cell(kind, width)
                ties[name] = (pcell, params)
        tie_library, _ = summer.evaluate_pcells(ties, Path(folder))
    for cell in tie_library.cells:
        library.add(cell)
    drawing = Drawing(library, variants)

    y = 0.0
    for below, layout in zip([None] + layouts, layouts):
        if below is not None and below.row.tie_at == "top" and layout.row.tie == "nmos":
            y += WELL_MARGIN + ROW_GAP      # substrate tie clear of the well over the tie below
        if layout.row.flipped:
            y = draw_flipped(drawing, layout, y, half_width, trunks, mirror)
        else:
            y = draw_row(drawing, layout, y, half_width, trunks, mirror)

    heights: dict[Half, list[float]] = {}
    for layout in layouts:
        for item, found in layout.tracks.items():
            heights.setdefault(item, []).extend(found)

    def span(item: Half) -> list[float]:
        return heights.get(item, []) + heights.get(image(item, mirror), [])

    # Metal4 straps join the two halves of a net that lies on both sides, each at a height where the
    # trunks of both halves (and of their images) run
    straps: list[tuple[float, str]] = []
    extra: dict[Half, list[float]] = {}
    for net in sorted({item[0] for item in trunks if item[1] == -1 and (item[0], 1) in trunks}):
        left, right = (net, -1), (net, 1)
        low = max(min(span(left)), min(span(right)))
        high = min(max(span(left)), max(span(right)))
        wanted = (low + high) / 2
        strap_y = None
        for step in range(400):
            candidate = snap(wanted + (step // 2) * 0.1 * (1 if step % 2 else -1))
            if all(abs(candidate - other) >= STRAP_PITCH for other, _ in straps):
                strap_y = candidate
                break
        if strap_y is None:
            raise SystemExit(f"no room for the strap of {net}")
        straps.append((strap_y, net))
        (x0,), (x1,) = trunks[left], trunks[right]
        drawing.box(METAL4, x0 - 0.25, strap_y - TRACK / 2, x1 + 0.25, strap_y + TRACK / 2, net)
        for x in (x0, x1):
            drawing.square(VIA3, x, strap_y, VIA)
        for item in (left, right):
            extra.setdefault(item, []).append(strap_y)
            extra.setdefault(image(item, mirror), []).append(strap_y)

    # trunks, each over the tracks of its half-net and of that half-net's image
    ends: dict[Half, tuple[float, float]] = {}
    for item in trunks:
        found = span(item) + extra.get(item, []) + extra.get(image(item, mirror), [])
        ends[item] = (min(found), max(found))
    # A trunk that passes under the strap of a net but not under its image's would couple to one
    # side only, so it is drawn on past both.
    heights_of = {net: strap_y for strap_y, net in straps}
    for _ in range(len(straps) + 1):
        changed = False
        for strap_y, net in straps:
            other = heights_of[mirror.net(net)] if mirror.net(net) in heights_of else strap_y
            for item in trunks:
                low, high = ends[item]
                inside = [low - TRACK <= y <= high + TRACK for y in (strap_y, other)]
                if any(inside) and not all(inside):
                    ends[item] = ends[image(item, mirror)] = (min(low, strap_y, other), max(high, strap_y, other))
                    changed = True
        if not changed:
            break
    for item, xs in trunks.items():
        for x in xs:
            drawing.box(METAL3, x - TRUNK / 2, ends[item][0] - TRACK / 2, x + TRUNK / 2, ends[item][1] + TRACK / 2, item[0])
            for track_y in heights.get(item, []):
                drawing.square(VIA2, x, track_y, VIA)

    # ports: on a trunk where the net has one, else at the outer end of its first track
    for net in ports:
        owned = [item for item in ((net, 0), (net, -1), (net, 1)) if item in trunks]
        if owned:
            item = owned[0]
            drawing.label(net, METAL3, trunks[item][0], snap(sum(ends[item]) / 2))
            continue
        owned = [item for item in ((net, 0), (net, -1), (net, 1)) if item in heights]
        if not owned:
            raise SystemExit(f"port {net} has no wire")
        track_y = heights[owned[0]][0]
        boxes = [box for layer, owner, box in drawing.shapes if owner == net and layer == METAL2
                 and abs((box[1] + box[3]) / 2 - track_y) < 1e-6]
        x0, x1 = boxes[0][0], boxes[0][2]
        outer = x0 + 0.3 if (x0 + x1) / 2 <= 0 else x1 - 0.3
        drawing.label(net, METAL2, outer, track_y)

    summer.check_shorts(drawing.shapes)
    library.add(drawing.top)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(output))
    minimum, maximum = drawing.top.bounding_box()
    print(f"{output}: {maximum[0] - minimum[0]:.1f} x {maximum[1] - minimum[1]:.1f} um, {len(layout_plan.devices)} devices")
    return drawing


def plot(gds: Path, png: Path) -> None:
    """The drawn layers of the top cell, flattened, as a small picture for the datasheet."""
    top = summer.top_cell(gds, "slicer")
    layers = [(NWELL, "#f0e0a0"), (ACTIV, "#60b060"), (GATPOLY, "#d04040"), (METAL1, "#4060d0"),
              (METAL2, "#a050c0"), (METAL3, "#30a0a0"), (METAL4, "#d08030"), (RESISTOR, "#c04080")]
    minimum, maximum = top.bounding_box()
    aspect = (maximum[1] - minimum[1]) / (maximum[0] - minimum[0])
    summer.draw_png(top, png, layers, (3.6, min(max(3.6 * aspect, 3.0), 8.0) + 0.8),
                    "slicer from the bottom: resistors, input quads,\ntail, pair, core and logic", fontsize=9)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--plot", type=Path, help="also draw the layout into this PNG")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the slicer's netlist")
    arguments = parser.parse_args()
    build(arguments.output, arguments.netlist)
    if arguments.plot:
        plot(arguments.output, arguments.plot)


if __name__ == "__main__":
    main()
