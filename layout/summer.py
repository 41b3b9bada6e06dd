"""Summing node layout: five Gilbert taps, the TIA and its compensation capacitor.

    python3 layout/summer.py build/gds/summer.gds [--plot doc/plots/summer_layout.png]

Every size comes from circuits/summer.spice and the files that it includes. Devices are the kit's
PCells, evaluated through KLayout's Python; the placement and wiring below are drawn with gdstk.

The summing node is a pair of Metal4 lines across the middle of the block (the spine). Taps 0 to 2
stand above it, and tap 3, the TIA's two mirrored halves round their bias, and tap 4 below it, each
column drawn from the spine outward, so the quads and M5 and M3 lie next to the spine. A row is a line
of devices with its source and drain tracks (Metal2) over the active area, or under it where the
devices are short, its gate tracks above it, and a substrate or well tie at its foot. Each net of a
column has one vertical Metal3 trunk, and the nets that leave a column run on Metal4 at the height of
their own tracks. The MIM capacitors lie over the tails and over R2, away from the summing node.
"""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
sys.path.insert(0, str(ROOT))
from rxlane import spice  # noqa: E402  (the project's netlist reader, from the repository root)

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)
RESISTOR = (128, 0)     # rppd body marker, drawn by the PCell
PIN = 2
TEXT = 25

# wiring (um)
TRACK = 0.30            # Metal2 track width: Via1 and Via2 with 0.05 um on two sides (Mn.c1)
TRACK_PITCH = 0.80
TRUNK = 0.30            # Metal3 trunk width
TRUNK_PITCH = 1.00
VIA = 0.19
PATCH_X = 0.26          # Metal1 around Via1: 0.035 a side across, 0.06 along (V1.c, V1.c1)
PATCH_Y = 0.31
STRIPE = 0.16           # Metal1 source and drain stripes of the PCells
GATE_LINE = 0.26        # Metal1 from a gate contact to its track
HEAD = 0.30             # poly head: a 0.16 contact and 0.07 of poly round it (Cnt.a, Cnt.d)
HEAD_GAP = 0.18         # poly head above the active edge (Gat.d and Cnt.e need 0.07 and 0.14)
DEVICE_GAP = 0.60       # active to active between devices of a row
RESISTOR_GAP = 1.00
ROW_GAP = 0.50
PTAP = 0.60             # substrate tie height, room for Via1 on its Metal1
NTAP = 1.00             # well tie height (NBL.a)
WELL_MARGIN = 0.40      # NWell beyond the PMOS PCells' own wells
COLUMN_GAP = 2.00
MIN_COLUMN = 12.0        # room for the trunks of a column of few devices
PAIR_CLEARANCE = 2.40   # Metal4 lines of a differential pair, spaced to cut their coupling
TRACK_END = 0.25        # Metal2 past the last via of a track
METAL_SPACE = 0.21
GRID = 0.005
SPINE_Y = 1.20          # summing-node lines, sump above the block's centre line and sumn below it
SPINE_GAP = 2.40        # centre line to the first row on either side
CAP_STACK = 2.60        # MIM plate to the stacks that join it to its trunks
CAP_CLEAR = 3.00        # outputs' last track to the compensation capacitor


# netlists

@dataclass
class Device:
    name: str           # hierarchical, e.g. xtap0.xtailp
    model: str
    nets: list[str]     # drain gate source bulk, or the two ends (and bulk) of a passive
    w: float            # um
    l: float            # um
    ng: int
    m: int

    @property
    def finger(self) -> float:
        return self.w / self.ng


def value(text: str) -> float:
    """A SPICE number in um for lengths given with 'u', or plain."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    scale = {"": 1, "u": 1, "n": 1e-3, "p": 1e-6}.get(match.group(2).lower())
    if scale is None:
        raise ValueError(f"unexpected unit in {text!r}")
    return float(match.group(1)) * scale


def flatten(cells: dict, name: str, prefix: str = "", mapping: dict | None = None) -> list[Device]:
    """Every device below a subcircuit, with hierarchical names and the nets of the top level."""
    cell = cells[name]
    mapping = mapping or {port: port for port in cell.ports}
    devices = []
    for element in cell.elements:
        local = [mapping.get(net, f"{prefix}{net}") for net in element.nodes]
        if element.model in cells:
            inner = dict(zip(cells[element.model].ports, local))
            devices += flatten(cells, element.model, f"{prefix}{element.name}.", inner)
        elif element.model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"):
            params = element.params
            devices.append(Device(f"{prefix}{element.name}", element.model, local, value(params["w"]),
                                  value(params["l"]), int(params.get("ng", 1)), int(params.get("m", 1))))
        else:
            raise ValueError(f"{name}: element {element.name} of unknown model {element.model!r}")
    return devices


def summer_cells() -> dict:
    return spice.subcircuits(spice.read_netlist(CIRCUITS / "summer.spice"))


def summer_devices(cells: dict | None = None) -> dict[str, Device]:
    devices = flatten(cells or summer_cells(), "summer")
    for device in devices:
        if device.m != 1:
            raise ValueError(f"{device.name}: m={device.m}; draw the copies as devices of their own")
    return {device.name: device for device in devices}


# kit PCells

def kit_python_path() -> list[str]:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set")
    base = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not base.is_dir():
        raise SystemExit(f"no KLayout PCells of ihp-sg13g2 under {base}")
    return [str(base), str(base / "pycell4klayout-api" / "source" / "python")]


@dataclass
class Variant:
    """One evaluated PCell, with what the wiring needs to know of it."""
    cell: str
    kind: str
    width: float = 0.0          # active (MOS) or body (resistor) width
    height: float = 0.0         # active height, resistor body length
    stripes: list[float] = field(default_factory=list)   # source and drain stripe centres
    gates: list[tuple[float, float]] = field(default_factory=list)  # finger left and right edges
    pads: list[tuple[float, float, float, float]] = field(default_factory=list)  # resistor end pads


def evaluate_pcells(requests: dict[str, tuple[str, dict]], folder: Path) -> tuple[gdstk.Library, dict[str, Variant]]:
    """Builds every PCell variant once with KLayout and reads the result into gdstk."""
    sys.path[:0] = kit_python_path()
    # On import the kit's library writes each PCell module it preprocesses to <temp dir>/<module>_pre.py,
    # a name shared by every process, and deletes it once loaded, so two layouts built at the same time
    # take each other's file away. The import runs with this build's own folder as Python's temp dir.
    shared_temp = tempfile.tempdir
    tempfile.tempdir = str(folder)
    try:
        import pya  # noqa: E402  (the kit's PCells need KLayout's module and paths set first)
        import sg13g2_pycell_lib  # noqa: F401,E402  (registers the SG13_dev library)
    finally:
        tempfile.tempdir = shared_temp

    layout = pya.Layout()
    layout.dbu = 0.001
    # KLayout writes a lone PCell variant only when something instantiates it
    holder = layout.create_cell("pcell_holder")
    variants = {}
    for name, (kind, params) in requests.items():
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit's PCell library has no {kind}")
        cell.name = name
        holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
        variant = Variant(name, kind)
        boxes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            boxes[(info.layer, info.datatype)] = [shape.bbox() for shape in cell.each_shape(index)
                                                  if shape.is_box() or shape.is_polygon()]
        to_um = layout.dbu
        if kind in ("nmos", "pmos"):
            active = max(boxes[ACTIV], key=lambda box: box.area())
            variant.width, variant.height = active.width() * to_um, active.height() * to_um
            stripes = {box.center().x for box in boxes[METAL1] if box.height() == active.height()}
            variant.stripes = sorted(x * to_um for x in stripes)
            gates = {(box.left, box.right) for box in boxes[GATPOLY] if box.height() > active.height()}
            variant.gates = sorted((left * to_um, right * to_um) for left, right in gates)
            if len(variant.gates) != int(params["ng"]) or len(variant.stripes) != len(variant.gates) + 1:
                raise SystemExit(f"PCell {name}: {len(variant.gates)} fingers and {len(variant.stripes)} stripes "
                                 f"found for ng={params['ng']}")
        elif kind == "rppd":
            body = boxes[(128, 0)][0]
            variant.width, variant.height = body.width() * to_um, body.height() * to_um
            pads = sorted({(box.left, box.bottom, box.right, box.top) for box in boxes[METAL1]},
                          key=lambda pad: pad[1])
            if len(pads) != 2:
                raise SystemExit(f"PCell {name}: {len(pads)} Metal1 end pads")
            variant.pads = [tuple(v * to_um for v in pad) for pad in pads]
        elif kind == "cmim":
            plate = boxes[(36, 0)][0]
            variant.width, variant.height = plate.width() * to_um, plate.height() * to_um
        variants[name] = variant
    path = folder / "pcells.gds"
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    library = gdstk.read_gds(str(path))
    library.remove(*[cell for cell in library.cells if cell.name == "pcell_holder"])
    return library, variants


# floorplan

@dataclass
class Placed:
    """A device instance of a row: a PCell with the net of each stripe and gate, or of each end."""
    kind: str
    params: dict
    stripes: list[str] = field(default_factory=list)
    gates: list[str] = field(default_factory=list)
    ends: tuple[str, str] = ("", "")      # resistor: bottom, top
    parts: list[tuple[str, int]] = field(default_factory=list)   # (device, fingers) drawn here

    @property
    def variant(self) -> str:
        size = "_".join(f"{key}{self.params[key]}" for key in sorted(self.params))
        return re.sub(r"[^A-Za-z0-9_]", "p", f"{self.kind}_{size}")


def pcell_kind(device: Device) -> str:
    return {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}[device.model]


def mos_params(device: Device, fingers: int, total_fingers: int | None = None) -> dict:
    return {"w": f"{device.finger * (total_fingers or fingers):.4g}u", "l": f"{device.l:.4g}u",
            "ng": total_fingers or fingers}


def check_bulk(device: Device) -> None:
    bulk = device.nets[3]
    expected = "vss" if device.model == "sg13_lv_nmos" else "vdd"
    if bulk != expected:
        raise SystemExit(f"{device.name}: bulk on {bulk}, but this layout ties every {device.model} to {expected}")


def common_source(devices: list[Device], pieces: int = 1, order: str = "ABBA") -> list[Placed]:
    """Devices that share a source, interdigitated in one PCell (or `pieces` PCells), drains in `order`.

    Each drain stripe serves the two fingers beside it, so every device needs an even finger count
    (a PCell per piece starts and ends on the source). Two single-finger devices share one source
    stripe between their drains.
    """
    for device in devices:
        check_bulk(device)
    first = devices[0]
    source = first.nets[2]
    for device in devices[1:]:
        if (device.nets[2], device.l, device.finger, device.model) != (source, first.l, first.finger, first.model):
            raise SystemExit(f"{device.name} and {first.name} differ in source, length, finger or kind")
    if len(devices) == 2 and all(device.ng == 1 for device in devices) and pieces == 1:
        a, b = devices
        return [Placed(pcell_kind(a), mos_params(a, 2), [a.nets[0], source, b.nets[0]], [a.nets[1], b.nets[1]],
                       parts=[(a.name, 1), (b.name, 1)])]
    for device in devices:
        if device.ng % (2 * pieces):
            raise SystemExit(f"{device.name}: {device.ng} fingers do not split into {pieces} pieces of drain pairs")
    placed = []
    for _ in range(pieces):
        remaining = {index: device.ng // (2 * pieces) for index, device in enumerate(devices)}
        owners = []
        pattern = [ord(letter) - ord("A") for letter in order]
        while any(remaining.values()):
            for index in pattern:
                if remaining.get(index, 0):
                    owners.append(index)
                    remaining[index] -= 1
        stripes, gates = [source], []
        for index in owners:
            device = devices[index]
            stripes += [device.nets[0], source]
            gates += [device.nets[1], device.nets[1]]
        fingers = len(gates)
        placed.append(Placed(pcell_kind(first), mos_params(first, fingers), stripes, gates,
                             parts=[(devices[index].name, 2 * owners.count(index)) for index in set(owners)]))
    return placed


def split(device: Device, pieces: int) -> list[Placed]:
    """One device as `pieces` PCells, source on both ends where the finger count is even."""
    check_bulk(device)
    if device.ng % pieces:
        raise SystemExit(f"{device.name}: {device.ng} fingers do not split into {pieces} pieces")
    fingers = device.ng // pieces
    drain, gate, source = device.nets[:3]
    stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return [Placed(pcell_kind(device), mos_params(device, fingers), stripes, [gate] * fingers,
                   parts=[(device.name, fingers)]) for _ in range(pieces)]


def resistor(device: Device, flip: bool = False) -> Placed:
    """A resistor standing up, its first end at the bottom (at the top when flipped)."""
    if device.nets[2] != "vss":
        raise SystemExit(f"{device.name}: body on {device.nets[2]}, expected vss")
    ends = (device.nets[1], device.nets[0]) if flip else (device.nets[0], device.nets[1])
    return Placed("rppd", {"w": f"{device.w:.4g}u", "l": f"{device.l:.4g}u"}, ends=ends, parts=[(device.name, 1)])


def common_drain(first: Device, second: Device) -> Placed:
    """Two devices on one drain in one PCell, their sources alternating between the drain stripes.

    Each drain stripe takes one finger of each device, so no other drain lies beside it, and the PCell
    starts and ends on the first device's source.
    """
    for device in (first, second):
        check_bulk(device)
    if (first.nets[0], first.l, first.finger, first.model, first.ng) != \
            (second.nets[0], second.l, second.finger, second.model, second.ng):
        raise SystemExit(f"{first.name} and {second.name} differ in drain, length, finger, kind or count")
    owner = lambda index: first if index // 2 % 2 == 0 else second
    stripes = [first.nets[0] if index % 2 else owner(index).nets[2] for index in range(2 * first.ng + 1)]
    gates = [owner(finger + finger % 2).nets[1] for finger in range(2 * first.ng)]
    return Placed(pcell_kind(first), mos_params(first, 2 * first.ng), stripes, gates,
                  parts=[(first.name, first.ng), (second.name, second.ng)])


def capacitor(device: Device) -> Placed:
    """A MIM capacitor, top plate first."""
    return Placed("cmim", {"w": f"{device.w:.4g}u", "l": f"{device.l:.4g}u"}, ends=(device.nets[0], device.nets[1]),
                  parts=[(device.name, 1)])


def rows_of(groups: dict[str, list[Placed]], *orders: str) -> list[list[Placed]]:
    """Pieces dealt into rows, one letter of an order for each piece."""
    queues = {key: list(value) for key, value in groups.items()}
    rows = [[queues[letter].pop(0) for letter in order] for order in orders]
    left = [key for key, queue in queues.items() if queue]
    if left:
        raise SystemExit(f"orders {orders} leave pieces of {left} unplaced")
    return rows


# floorplan

@dataclass
class Column:
    """A stack of rows, drawn from the summing-node spine outward, above it (side 1) or mirrored below it."""
    name: str
    rows: list[tuple[str, list[Placed]]]
    caps: list[Placed] = field(default_factory=list)    # MIM capacitors over the rows
    swapped: set[int] = field(default_factory=set)       # rows whose track order is reversed
    cap_row: int = 0                                     # first row under the capacitors
    side: int = 1
    mirror: bool = False                                 # drawn mirrored left to right
    x0: float = 0.0
    width: float = 0.0
    height: float = 0.0
    starts: list[float] = field(default_factory=list)                   # local y of each row
    local_trunks: dict[str, float] = field(default_factory=dict)        # net, local x
    trunks: dict[str, float] = field(default_factory=dict)              # net, x
    tracks: list[tuple[str, float]] = field(default_factory=list)       # net, y of the Metal2 tracks
    segments: list[tuple[str, float, float, float]] = field(default_factory=list)   # net, y, x0, x1
    landings: dict[str, list[float]] = field(default_factory=dict)      # net, y of capacitor stacks

    def x(self, local: float) -> float:
        return self.x0 + (self.width - local if self.mirror else local)

    def y(self, local: float) -> float:
        return self.side * (SPINE_GAP + local)


def gilbert_column(devices: dict[str, Device], tap: int) -> Column:
    d = lambda name: devices[f"xtap{tap}.{name}"]
    tails = common_source([d("xtailp"), d("xtailn")], pieces=2)
    lower = rows_of({"p": split(d("xlowp"), 5), "n": split(d("xlown"), 5)}, "pnpnp", "npnpn")
    # The quad is drawn on its drains: quads 1 and 4 on sump beside quads 2 and 3 on sumn.
    quads = [common_drain(d("xquad1"), d("xquad4")), common_drain(d("xquad2"), d("xquad3"))]
    return Column(f"tap{tap}", [
        ("nmos", quads),
        ("nmos", lower[0]),
        ("nmos", lower[1]),
        ("none", [resistor(d("xrdeg"))]),
        ("nmos", [tails[0]]),
        ("nmos", [tails[1]]),
    ], caps=[capacitor(d("xcdeg"))], swapped={2, 5}, cap_row=4, side=1 if tap < 3 else -1)


def tia_column(devices: dict[str, Device], side: str) -> Column:
    d = lambda name: devices[f"xtia.{name}{side}"]
    m3 = split(d("xm3"), 2)
    return Column(f"tia_{side}", [
        ("pmos", split(d("xm5"), 1)),
        ("pmos", [m3[0]]),
        ("pmos", [m3[1]]),
        ("none", [resistor(d("xr1"))]),
        ("pmos", split(d("xm3c"), 1)),
        ("nmos", split(d("xm4"), 1)),
        ("none", [resistor(d("xr2"))]),
    ], side=-1, mirror=side == "n")


def bias_column(devices: dict[str, Device]) -> Column:
    d = lambda name: devices[f"xtia.{name}"]
    return Column("bias", [
        ("none", [resistor(d("xr3p")), resistor(d("xr3n"))]),
        ("nmos", split(d("xcasn"), 1) + split(d("xotat"), 1) + common_source([d("xotasum"), d("xotaref")])
         + split(d("xbiasn"), 1) + split(d("xrefn"), 1)),
        ("pmos", split(d("xrefp"), 1) + split(d("xcasp"), 1) + common_source([d("xotadiode"), d("xotamir")])),
    ], side=-1)


def compensation_column(devices: dict[str, Device]) -> Column:
    return Column("compensation", [], caps=[capacitor(devices["xtia.xccomp"])], side=-1)


def floorplan(devices: dict[str, Device]) -> list[Column]:
    """Taps 0 to 2 above the spine; tap 3, the TIA's two halves round its bias and tap 4 below it."""
    return ([gilbert_column(devices, tap) for tap in range(5)]
            + [tia_column(devices, "p"), bias_column(devices), tia_column(devices, "n"), compensation_column(devices)])


def check_drawn(devices: dict[str, Device], columns: list[Column]) -> None:
    """Every device of the netlists is drawn once, with all of its fingers."""
    drawn = {}
    for column in columns:
        for placed in [placed for _, row in column.rows for placed in row] + column.caps:
            for name, fingers in placed.parts:
                drawn[name] = drawn.get(name, 0) + fingers
    for name, device in devices.items():
        expected = 1 if device.model in ("rppd", "cap_cmim") else device.ng
        if drawn.get(name, 0) != expected:
            raise SystemExit(f"{name}: {drawn.get(name, 0)} of {expected} fingers drawn")
    extra = set(drawn) - set(devices)
    if extra:
        raise SystemExit(f"drawn but not in the netlist: {sorted(extra)}")


# drawing

def snap(value: float) -> float:
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, library: gdstk.Library, variants: dict[str, Variant]):
        self.library = library
        self.variants = variants
        self.cells = {cell.name: cell for cell in library.cells}
        self.top = gdstk.Cell("summer")
        self.frame: Column | None = None      # column whose local coordinates are being drawn
        self.shapes: list[tuple[tuple, str, tuple]] = []    # layer, net, box of the routing checked for shorts

    def at(self, x: float, y: float) -> tuple[float, float]:
        if self.frame is None:
            return x, y
        return self.frame.x(x), self.frame.y(y)

    def box(self, layer, x0, y0, x1, y1, net: str = "") -> None:
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        corners = (snap(min(a, c)), snap(min(b, d)), snap(max(a, c)), snap(max(b, d)))
        self.top.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))
        if net:
            self.shapes.append((layer, net, corners))

    def square(self, layer, x, y, size, net: str = "") -> None:
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def place(self, name: str, x: float, y: float) -> None:
        flip_x = self.frame is not None and self.frame.mirror
        flip_y = self.frame is not None and self.frame.side < 0
        origin = tuple(snap(v) for v in self.at(x, y))
        self.top.add(gdstk.Reference(self.cells[name], origin, rotation=math.pi if flip_x else 0,
                                     x_reflection=flip_x != flip_y))

    def track(self, net: str, y: float, x0: float, x1: float) -> None:
        self.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        if self.frame is not None:
            left, right = sorted((self.frame.x(x0), self.frame.x(x1)))
            self.frame.segments.append((net, self.frame.y(y), left, right))

    def via1(self, x: float, y: float) -> None:
        self.box(METAL1, x - PATCH_X / 2, y - PATCH_Y / 2, x + PATCH_X / 2, y + PATCH_Y / 2)
        self.square(VIA1, x, y, VIA)

    def label(self, net: str, layer, x: float, y: float, size: float = TRACK) -> None:
        self.box((layer[0], PIN), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    def stack(self, x: float, y: float, net: str) -> None:
        """Vias from Metal3 up to Metal5 at one point, each metal 0.6 um square."""
        for layer in (METAL3, VIA3, METAL4, VIA4, METAL5):
            self.square(layer, x, y, VIA if layer in (VIA3, VIA4) else 0.6, net if layer in (METAL3, METAL4) else "")


def pairs(nets: list[str]) -> list[tuple[str, str]]:
    """The differential pairs among some nets: NAMEp with NAMEn."""
    return [(net, net[:-1] + "n") for net in nets if net.endswith("p") and net[:-1] + "n" in nets]


def apart(nets: list[str]) -> list[str]:
    """Track order with the two sides of each differential pair apart, nested round the other nets, and
    an empty slot ("") where nothing else would lie between the innermost pair, to cut their coupling."""
    found = pairs(nets)
    if not found:
        return nets
    plus = [pair[0] for pair in found]
    minus = [pair[1] for pair in reversed(found)]
    middle = [net for net in nets if net not in plus and net not in minus]
    return plus + (middle or [""]) + minus


def row_width(row: list[Placed], variants: dict[str, Variant]) -> float:
    widths = [variants[placed.variant].width for placed in row]
    gaps = [RESISTOR_GAP if placed.kind == "rppd" else DEVICE_GAP for placed in row]
    return sum(widths) + sum(gaps[1:])


def tie_cell(tie: str, width: float) -> tuple[str, str, dict]:
    """Name, PCell and parameters of the substrate tie (NMOS rows) or well tie (PMOS rows) of a column."""
    kind, height = ("ptap1", PTAP) if tie == "nmos" else ("ntap1", NTAP)
    return f"{kind}_{width:.2f}".replace(".", "p"), kind, {"w": f"{width:.3f}u", "l": f"{height:.2f}u"}


def row_nets(tie: str, row: list[Placed], swapped: bool = False) -> tuple[str, list[str], list[str]]:
    """The tie's net, and the source and drain (lower) and gate (upper) tracks of a row, in track order.
    Of two rows that carry the same pairs, one is swapped, so each side of a pair gets the outer slot once."""
    tie_net = {"nmos": "vss", "pmos": "vdd"}.get(tie, "")
    lower, upper = [], []
    for placed in row:
        for net in (placed.stripes if placed.kind != "rppd" else [placed.ends[0]]):
            if net not in lower and net != tie_net:
                lower.append(net)
        for net in (placed.gates if placed.kind != "rppd" else [placed.ends[1]]):
            if net not in upper:
                upper.append(net)
    order = -1 if swapped else 1
    return tie_net, apart(lower)[::order], apart(upper)[::order]


def trunk_nets(column: Column, shared: set[str]) -> list[str]:
    """The nets of a column that need a Metal3 trunk: two tracks or more, or a way out of the column."""
    count: dict[str, int] = {}
    for index, (tie, row) in enumerate(column.rows):
        tie_net, lower, upper = row_nets(tie, row, index in column.swapped)
        for net in [tie_net] + lower + upper:
            if net:
                count[net] = count.get(net, 0) + 1
    leaving = shared | {end for cap in column.caps for end in cap.ends}
    return [net for net in apart(list(count)) if net and (count[net] > 1 or net in leaving)]


def trunk_steps(nets: list[str]) -> list[float]:
    """Trunk to trunk, with two pitches beside either side of a differential pair."""
    paired = {net for pair in pairs(nets) for net in pair}
    return [TRUNK_PITCH * (2 if net in paired or previous in paired else 1) for previous, net in zip(nets, nets[1:])]


def plan_trunks(column: Column, shared: set[str]) -> None:
    """Local x of every trunk, the band centred in the column."""
    nets = trunk_nets(column, shared)
    steps = trunk_steps(nets)
    if sum(steps) + 4 * TRUNK_PITCH > column.width:
        raise SystemExit(f"{column.name}: {len(nets)} trunks do not fit in {column.width:.1f} um")
    offset = (column.width - sum(steps)) / 2
    column.local_trunks = {net: snap(offset + sum(steps[:index])) for index, net in enumerate(nets)}


def lay_tracks(drawing: Drawing, nets: list[str], y: float, spans: dict[str, list[float]],
               trunks: dict[str, float]) -> tuple[dict[str, float], float]:
    """Metal2 tracks from height y up, one pitch apart, an empty name leaving its slot free. Each track runs
    over its own net's stripes and on to the net's trunk. Returns each net's track height and the height
    above the last slot."""
    heights = {}
    for net in nets:
        if net:
            heights[net] = y + TRACK / 2
            xs = spans[net] + ([trunks[net]] if net in trunks else [])
            drawing.track(net, heights[net], min(xs) - TRACK_END, max(xs) + TRACK_END)
        y += TRACK_PITCH
    return heights, y


def draw_row(drawing: Drawing, column: Column, tie: str, row: list[Placed], y: float) -> float:
    """Draws one row from height y across the column; returns the row's top."""
    variants = drawing.variants
    width = column.width
    tie_net, lower, upper = row_nets(tie, row, len(column.starts) in column.swapped)
    column.starts.append(y)

    # stripes, gate heads and resistor ends, left to right
    first_x = snap((width - row_width(row, variants)) / 2)
    origins, x = [], first_x
    spans: dict[str, list[float]] = {}
    for placed in row:
        variant = variants[placed.variant]
        origins.append(x)
        if placed.kind == "rppd":
            centre = x + (variant.pads[0][0] + variant.pads[0][2]) / 2
            for net in placed.ends:
                spans.setdefault(net, []).append(centre)
            x += variant.width + RESISTOR_GAP
            continue
        for net, stripe in zip(placed.stripes, variant.stripes):
            spans.setdefault(net, []).append(x + stripe)
        for net, (left, right) in zip(placed.gates, variant.gates):
            spans.setdefault(net, []).append(x + (left + right) / 2)
        x += variant.width + DEVICE_GAP
    last_x = x - DEVICE_GAP

    # tie under the tracks
    tie_y = {}
    if tie_net:
        height = PTAP if tie == "nmos" else NTAP
        drawing.place(tie_cell(tie, width)[0], 0, y)
        tie_y[tie_net] = y + height / 2
        drawing.track(tie_net, tie_y[tie_net], 0, width)
        for index in range(int((width - 0.8) / 2.0) + 1):
            drawing.square(VIA1, 0.4 + 2.0 * index, tie_y[tie_net], VIA)
        y += height + ROW_GAP

    # source and drain tracks
    # Where every device is tall enough, the tracks run over the active area and no stripe leaves it.
    heights = [variants[placed.variant].height for placed in row if placed.kind != "rppd"]
    over = len(heights) == len(row) and min(heights) >= len(lower) * TRACK_PITCH + 0.8
    if over:
        base = y + 0.40
        lower_y, _ = lay_tracks(drawing, lower, base + 0.40, spans, column.local_trunks)
    else:
        lower_y, y = lay_tracks(drawing, lower, y, spans, column.local_trunks)
        base = y + 0.40
    lower_y |= tie_y

    # devices
    tops = []
    heads = []      # (x, y from, net) of Metal1 lines that go up to a gate track
    for placed, x in zip(row, origins):
        variant = variants[placed.variant]
        if placed.kind == "rppd":
            bottom_pad, top_pad = variant.pads
            origin_y = base - bottom_pad[1]
            drawing.place(variant.cell, x, origin_y)
            centre = x + (bottom_pad[0] + bottom_pad[2]) / 2
            pad_bottom = origin_y + bottom_pad[1]
            drawing.box(METAL1, centre - GATE_LINE / 2, lower_y[placed.ends[0]] - PATCH_Y / 2,
                        centre + GATE_LINE / 2, pad_bottom + 0.05)
            drawing.via1(centre, lower_y[placed.ends[0]])
            heads.append((centre, origin_y + top_pad[3] - 0.05, placed.ends[1]))
            tops.append(origin_y + top_pad[3])
            continue
        drawing.place(variant.cell, x, base)
        for net, stripe in zip(placed.stripes, variant.stripes):
            # a stripe on the tie's net reaches the tie's own Metal1, which has its vias already
            if net in tie_y or not over:
                drawing.box(METAL1, x + stripe - STRIPE / 2, lower_y[net] - PATCH_Y / 2, x + stripe + STRIPE / 2, base)
            if net not in tie_y:
                drawing.via1(x + stripe, lower_y[net])
        top = base + variant.height
        for net, (left, right) in zip(placed.gates, variant.gates):
            centre = x + (left + right) / 2
            half = max(HEAD, right - left) / 2
            drawing.box(GATPOLY, x + left, top, x + right, top + HEAD_GAP)
            drawing.box(GATPOLY, centre - half, top + HEAD_GAP, centre + half, top + HEAD_GAP + HEAD)
            drawing.square(CONT, centre, top + HEAD_GAP + HEAD / 2, 0.16)
            heads.append((centre, top + HEAD_GAP + 0.02, net))
        tops.append(top + HEAD_GAP + HEAD)

    # gate tracks, and the resistors' upper ends
    upper_y, y = lay_tracks(drawing, upper, max(tops) + 0.50, spans, column.local_trunks)
    for centre, start, net in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper_y[net] + PATCH_Y / 2)
        drawing.via1(centre, upper_y[net])

    if tie == "pmos":
        # one pSD over the row, as the PCells' own pSD would leave gaps under 0.31 um (pSD.b)
        drawing.box(PSD, first_x - 0.18, base - 0.30, last_x + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        drawing.box(NWELL, -WELL_MARGIN, tie_y["vdd"] - NTAP / 2 - WELL_MARGIN, width + WELL_MARGIN,
                    max(tops) + WELL_MARGIN)
    for net, local_y in list(tie_y.items()) + list(lower_y.items() - tie_y.items()) + list(upper_y.items()):
        column.tracks.append((net, column.y(local_y)))
    return y + ROW_GAP


def draw_tap_capacitor(drawing: Drawing, column: Column, cap: Placed, variant: Variant) -> list[tuple[float, float, float]]:
    """The tap's MIM capacitor over its tails, each plate joined to its net's trunk by a stack on the spine
    side of the capacitor. Returns the Metal4 of the stacks as (y, x0, x1)."""
    top_net, bottom_net = cap.ends
    top_x, bottom_x = column.local_trunks[top_net], column.local_trunks[bottom_net]
    cap_x = snap((column.width - variant.width) / 2)
    cap_y = column.starts[column.cap_row] + CAP_STACK + 0.6
    if cap_y + variant.height + 0.6 > column.height:
        raise SystemExit(f"{column.name}: the capacitor does not fit over the tails")
    if not (cap_x + 1.0 <= bottom_x <= cap_x + variant.width - 1.0 and
            cap_x + 1.5 <= top_x <= cap_x + variant.width - 1.5 and abs(top_x - bottom_x) >= 2.4):
        raise SystemExit(f"{column.name}: trunks at {top_x:.2f} and {bottom_x:.2f} do not reach the capacitor plates")
    stack_y = cap_y - CAP_STACK
    drawing.place(cap.variant, cap_x, cap_y)

    # bottom plate down to its stack
    drawing.stack(bottom_x, stack_y, bottom_net)
    drawing.box(METAL5, bottom_x - 0.6, stack_y - 0.3, bottom_x + 0.6, cap_y)

    # top plate out on TopMetal1, down through TopVia1 to a Metal5 pad
    drawing.stack(top_x, stack_y, top_net)
    drawing.box(TOPMETAL1, top_x - 1.0, stack_y - 1.0, top_x + 1.0, cap_y + 2.0)
    drawing.box(METAL5, top_x - 1.0, stack_y - 1.0, top_x + 1.0, stack_y + 1.0)
    drawing.square(TOPVIA1, top_x, stack_y, 0.42)

    for net in cap.ends:
        column.landings.setdefault(net, []).append(column.y(stack_y))
    return [(column.y(stack_y), column.x(x) - 0.3, column.x(x) + 0.3) for x in (top_x, bottom_x)]


def channel_slot(wanted: float, span: tuple[float, float], clearance: float, taken: list, side: int) -> float:
    """The Metal4 height nearest the one wanted that keeps clear of the lines already drawn and of the spine."""
    for step in range(600):
        y = snap(round((wanted + (step // 2 + 1) * TRACK_PITCH / 2 * (1 if step % 2 else -1)) / 0.05) * 0.05)
        if y * side < SPINE_Y + TRACK_PITCH:
            continue
        if all(abs(y - other) >= max(clearance, reach) or span[1] < low or span[0] > high
               for other, low, high, reach in taken):
            return y
    raise SystemExit(f"no channel slot near {wanted:.2f}")


def build(output: Path) -> None:
    cells = summer_cells()
    devices = summer_devices(cells)
    columns = floorplan(devices)
    check_drawn(devices, columns)
    by_name = {column.name: column for column in columns}
    compensation = by_name["compensation"]
    drawn = [column for column in columns if column.rows]
    ports = cells["summer"].ports
    owners: dict[str, set[str]] = {}
    for column in drawn:
        for tie, row in column.rows:
            tie_net, lower, upper = row_nets(tie, row)
            for net in [tie_net] + lower + upper:
                owners.setdefault(net, set()).add(column.name)
    shared = {net for net, names in owners.items() if len(names) > 1} | {"vdd", "vss", "ibias"}

    # every PCell variant; the ties follow once the column widths are known
    requests = {}
    for column in columns:
        for placed in [placed for _, row in column.rows for placed in row] + column.caps:
            requests[placed.variant] = (placed.kind, placed.params)
    with tempfile.TemporaryDirectory() as folder:
        library, variants = evaluate_pcells(requests, Path(folder))
        ties = {}
        for column in drawn:
            column.width = snap(max(max(row_width(row, variants) for _, row in column.rows) + 1.0, MIN_COLUMN,
                                    sum(trunk_steps(trunk_nets(column, shared))) + 4 * TRUNK_PITCH))
            for tie, _ in column.rows:
                if tie in ("nmos", "pmos"):
                    name, kind, params = tie_cell(tie, column.width)
                    ties[name] = (kind, params)
        tie_library, _ = evaluate_pcells(ties, Path(folder))
    for cell in tie_library.cells:
        library.add(cell)
    drawing = Drawing(library, variants)

    # trunks of every column
    for column in drawn:
        plan_trunks(column, shared)

    # columns side by side, the lower row shifted until no trunk of the other side crosses the spine on
    # the same track as one of its own
    upper = [by_name[f"tap{tap}"] for tap in range(3)]
    lower = [by_name[name] for name in ("tap3", "tia_p", "bias", "tia_n", "tap4")]
    widths = {side: sum(column.width for column in group) + COLUMN_GAP * (len(group) - 1)
              for side, group in ((1, upper), (-1, lower))}
    x = (max(widths.values()) - widths[1]) / 2
    for column in upper:
        column.x0, x = snap(x), x + column.width + COLUMN_GAP

    def crossing(shift: float) -> list[float]:
        ups = [column.x0 + column.local_trunks["sumn"] for column in upper]
        downs = []
        x = (max(widths.values()) - widths[-1]) / 2 + shift
        for column in lower:
            if "sump" in column.local_trunks:
                local = column.local_trunks["sump"]
                downs.append(x + (column.width - local if column.mirror else local))
            x += column.width + COLUMN_GAP
        return [a for a in ups for b in downs if abs(a - b) < TRUNK + 0.25]

    shift = next((shift for shift in (0.0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0) if not crossing(shift)), None)
    if shift is None:
        raise SystemExit("every shift of the lower row crosses a summing-node trunk of the other side")
    x = (max(widths.values()) - widths[-1]) / 2 + shift
    for column in lower:
        column.x0, x = snap(x), x + column.width + COLUMN_GAP
    for column in drawn:
        column.trunks = {net: snap(column.x(local)) for net, local in column.local_trunks.items()}

    # rows and the tap capacitors
    stack_pads = []
    for column in drawn:
        drawing.frame = column
        y = 0.0
        for tie, row in column.rows:
            y = draw_row(drawing, column, tie, row, y)
        column.height = y
        for cap in column.caps:
            stack_pads += draw_tap_capacitor(drawing, column, cap, variants[cap.variant])
    drawing.frame = None

    # compensation capacitor over R2, at the far end of the TIA
    halves = [by_name["tia_p"], by_name["tia_n"]]
    cap = compensation.caps[0]
    variant = variants[cap.variant]
    if cap.ends != ("xtia.vbp", "vdd"):
        raise SystemExit(f"{cap.parts[0][0]}: plates on {cap.ends}, drawn for top vbp and bottom vdd")
    left, right = halves[0].x0, halves[1].x0 + halves[1].width
    cap_x = snap((left + right - variant.width) / 2)
    r2_start = abs(halves[0].y(halves[0].starts[-1]))
    far_end = max(column.height for column in lower) + SPINE_GAP
    near = max(r2_start + CAP_CLEAR, far_end - variant.height - 0.6)
    cap_y = -snap(near + variant.height)
    drawing.place(cap.variant, cap_x, cap_y)
    vdd_x, vbp_x = snap(cap_x + 1.0), snap(cap_x + variant.width + 2.6)
    pad_y = snap(cap_y + variant.height - 1.0)
    drawing.box(TOPMETAL1, cap_x + variant.width - 2.0, pad_y - 1.0, vbp_x + 1.0, pad_y + 1.0)
    drawing.box(METAL5, vbp_x - 1.0, pad_y - 1.0, vbp_x + 1.0, pad_y + 1.0)
    drawing.square(TOPVIA1, vbp_x, pad_y, 0.42)
    compensation.trunks = {"vdd": vdd_x, "xtia.vbp": vbp_x}
    if vbp_x + 1.0 > right:
        raise SystemExit("the compensation capacitor's vbp pad reaches past the TIA")

    # Metal4 lines: the spine for the summing node, and one line on each side for every other net that
    # leaves its column, at the height of its own tracks
    lines: dict[tuple[int, str], float] = {}
    spans: dict[tuple[int, str], tuple[float, float]] = {}
    taken = [(y, low, high, 0.66) for y, low, high in stack_pads]
    sum_xs = [column.trunks[net] for column in drawn for net in ("sump", "sumn") if net in column.trunks]
    for net, y in (("sump", SPINE_Y), ("sumn", -SPINE_Y)):
        lines[(1, net)] = lines[(-1, net)] = y
        spans[(1, net)] = spans[(-1, net)] = (min(sum_xs) - 0.6, max(sum_xs) + 0.6)
        drawing.box(METAL4, min(sum_xs) - 0.6, y - TRACK / 2, max(sum_xs) + 0.6, y + TRACK / 2, net)
    both = {net for net in owners if net not in ("sump", "sumn")
            and {column.side for column in drawn if net in column.trunks} == {1, -1}}
    block_left = min(column.x0 for column in drawn)
    straps = {net: snap(block_left - 1.5 - 1.5 * index) for index, net in enumerate(sorted(both))}
    for side in (1, -1):
        group = [column for column in drawn if column.side == side] + ([compensation] if side < 0 else [])
        nets = list(dict.fromkeys(net for column in group for net in column.trunks if net not in ("sump", "sumn")))
        paired = {net for pair in pairs(nets) for net in pair}
        for net in sorted(nets, key=lambda net: net not in paired):
            holders = [column for column in group if net in column.trunks]
            if len(holders) < 2 and net not in both and net not in ("vdd", "vss", "ibias"):
                continue
            xs = [column.trunks[net] for column in holders] + ([straps[net]] if net in straps else [])
            span = (min(xs) - 0.6, max(xs) + 0.6)
            heights = sorted(y for column in holders for track_net, y in column.tracks if track_net == net)
            y = channel_slot(heights[len(heights) // 2], span, PAIR_CLEARANCE if net in paired else TRACK_PITCH,
                             taken, side)
            lines[(side, net)], spans[(side, net)] = y, span
            taken.append((y, span[0] - 0.3, span[1] + 0.3, 0.0))
            drawing.box(METAL4, span[0], y - TRACK / 2, span[1], y + TRACK / 2, net)

    # straps from side to side for the nets on both, and the compensation capacitor's plates up to their lines
    for net, x in straps.items():
        ys = (lines[(1, net)], lines[(-1, net)])
        drawing.box(METAL5, x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        for y in ys:
            drawing.square(VIA4, x, y, VIA)
    for net, x in compensation.trunks.items():
        y = lines[(-1, net)]
        start = pad_y if net == "xtia.vbp" else cap_y + variant.height
        if y < start:
            raise SystemExit(f"the {net} line at {y:.2f} runs under the compensation capacitor")
        drawing.box(METAL5, x - 0.3, start - 0.3, x + 0.3, y + 0.3)
        drawing.square(VIA4, x, y, VIA)

    # trunks
    for column in drawn:
        for net, x in column.trunks.items():
            ys = [y for track_net, y in column.tracks if track_net == net]
            ends = ys + column.landings.get(net, [])
            if (column.side, net) in lines:
                ends.append(lines[(column.side, net)])
            if len(ends) < 2:
                continue
            drawing.box(METAL3, x - TRUNK / 2, min(ends) - TRACK / 2, x + TRUNK / 2, max(ends) + TRACK / 2, net)
            for y in ys:
                drawing.square(VIA2, x, y, VIA)
            if (column.side, net) in lines:
                drawing.square(VIA3, x, lines[(column.side, net)], VIA)

    # ports: on a Metal4 line where the net has one, else on the first track of its column
    for net in ports:
        line = next(((side, net) for side in (1, -1) if (side, net) in lines), None)
        if line:
            drawing.label(net, METAL4, spans[line][0] + 0.3, lines[line])
            continue
        segments = [segment for column in drawn for segment in column.segments if segment[0] == net]
        if not segments:
            raise SystemExit(f"port {net} has no wire")
        _, y, x0, _ = min(segments, key=lambda segment: (segment[1], segment[2]))
        drawing.label(net, METAL2, x0 + 0.3, y)

    check_shorts(drawing.shapes)
    library.add(drawing.top)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(output))
    minimum, maximum = drawing.top.bounding_box()
    print(f"{output}: {maximum[0] - minimum[0]:.1f} x {maximum[1] - minimum[1]:.1f} um")


def check_shorts(shapes: list[tuple[tuple, str, tuple]]) -> None:
    """Trunks, lines and stacks of different nets on one metal must keep their spacing."""
    by_layer: dict[tuple, list] = {}
    for layer, net, box in shapes:
        by_layer.setdefault(layer, []).append((net, box))
    for layer, boxes in by_layer.items():
        boxes.sort(key=lambda item: item[1][0])
        for index, (net, (x0, y0, x1, y1)) in enumerate(boxes):
            for other, (u0, v0, u1, v1) in boxes[index + 1:]:
                if u0 >= x1 + METAL_SPACE:
                    break
                if other != net and v0 < y1 + METAL_SPACE and y0 < v1 + METAL_SPACE:
                    raise SystemExit(f"layer {layer}: {net} at ({x0:.2f}, {y0:.2f}) comes within "
                                     f"{METAL_SPACE} um of {other} at ({u0:.2f}, {v0:.2f})")


def top_cell(gds: Path, name: str) -> gdstk.Cell:
    """The named top cell of a GDS file."""
    found = [cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == name]
    if not found:
        raise SystemExit(f"{gds}: no top cell {name}")
    return found[0]


def draw_png(top: gdstk.Cell, png: Path, layers, size, title: str, fontsize: float = 10) -> None:
    """The given layers of a cell, flattened, as a small picture for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=size, dpi=100)
    for (layer, datatype), colour in layers:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.45))
    minimum, maximum = top.bounding_box()
    axes.set_xlim(minimum[0], maximum[0])
    axes.set_ylim(minimum[1], maximum[1])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=fontsize)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot(gds: Path, png: Path) -> None:
    """The drawn layers of the top cell, flattened, as a small picture for the datasheet."""
    layers = [(NWELL, "#f0e0a0"), (ACTIV, "#60b060"), (GATPOLY, "#d04040"), (METAL1, "#4060d0"),
              (METAL2, "#a050c0"), (METAL3, "#30a0a0"), (METAL4, "#d08030"), (METAL5, "#808080"),
              (TOPMETAL1, "#505050"), (RESISTOR, "#c04080")]
    draw_png(top_cell(gds, "summer"), png, layers, (5.4, 7.2),
             "summer: taps 0 to 2 above the spine,\ntap 3, TIA and tap 4 below it")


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
