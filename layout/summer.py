"""Summing node layout: five Gilbert taps, the TIA and its compensation capacitor.

    python3 layout/summer.py build/gds/summer.gds [--plot doc/plots/summer_layout.png]

Every size comes from circuits/summer.spice and the files that it includes. Devices are the kit's
PCells, evaluated through KLayout's Python; the placement and wiring below are drawn with gdstk.

Each column is a stack of rows. A row is a line of devices with its source and drain tracks (Metal2)
over the active area, or under it where the devices are short, its gate tracks above it, and a
substrate or well tie at its foot. Each net of a column has one vertical Metal3 trunk that drops a via
onto every track of that net. Nets shared between columns run on Metal4 at the height of their own
tracks, and the two sides of each differential pair are kept apart to cut their coupling.
"""

import argparse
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


def interleave(groups: dict[str, list[Placed]], order: str) -> list[Placed]:
    queues = {key: list(value) for key, value in groups.items()}
    result = [queues[letter].pop(0) for letter in order]
    left = [key for key, queue in queues.items() if queue]
    if left:
        raise SystemExit(f"order {order!r} leaves pieces of {left} unplaced")
    return result


def gilbert_column(devices: dict[str, Device], tap: int) -> list[tuple[str, list[Placed]]]:
    d = lambda name: devices[f"xtap{tap}.{name}"]
    return [
        ("nmos", common_source([d("xtailp"), d("xtailn")])),
        ("none", [resistor(d("xrdeg"))]),
        ("nmos", interleave({"p": split(d("xlowp"), 5), "n": split(d("xlown"), 5)}, "pnnpnppnpn")),
        ("nmos", interleave({"a": common_source([d("xquad1"), d("xquad2")], pieces=2),
                             "b": common_source([d("xquad3"), d("xquad4")], pieces=2)}, "abba")),
    ]


def tia_column(devices: dict[str, Device]) -> list[tuple[str, list[Placed]]]:
    d = lambda name: devices[f"xtia.{name}"]
    m3 = common_source([d("xm3p"), d("xm3n")], pieces=2)
    # The output rows sit together below R1, and the summing-node rows together above it.
    return [
        ("nmos", split(d("xcasn"), 1) + split(d("xotat"), 1) + common_source([d("xotasum"), d("xotaref")])),
        ("nmos", common_source([d("xm4p"), d("xm4n")]) + split(d("xbiasn"), 1) + split(d("xrefn"), 1)),
        ("pmos", interleave({"p": split(d("xm3cp"), 2), "n": split(d("xm3cn"), 2)}, "pnnp")),
        ("none", [resistor(d("xr1p"), flip=True), resistor(d("xr1n"), flip=True)]),
        ("pmos", [m3[0]]),
        ("pmos", [m3[1]]),
        ("pmos", common_source([d("xm5p"), d("xm5n")])),
        ("pmos", split(d("xrefp"), 1) + split(d("xcasp"), 1) + common_source([d("xotadiode"), d("xotamir")])),
    ]


def resistor_column(devices: dict[str, Device]) -> list[tuple[str, list[Placed]]]:
    d = lambda name: resistor(devices[f"xtia.{name}"])
    return [
        ("none", [d("xr2p"), d("xr2n")]),
        ("none", [d("xr3p"), d("xr3n")]),
    ]


def check_drawn(devices: dict[str, Device], columns: list) -> None:
    """Every device of the netlists is drawn once, with all of its fingers."""
    drawn = {}
    for rows in columns:
        for _, placed_row in rows:
            for placed in placed_row:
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

class Drawing:
    def __init__(self, library: gdstk.Library, variants: dict[str, Variant]):
        self.library = library
        self.variants = variants
        self.cells = {cell.name: cell for cell in library.cells}
        self.top = gdstk.Cell("summer")

    def box(self, layer, x0, y0, x1, y1) -> None:
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size) -> None:
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name: str, x: float, y: float) -> None:
        self.top.add(gdstk.Reference(self.cells[name], (x, y)))

    def track(self, net: str, y: float, x0: float, x1: float) -> None:
        self.box(METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)

    def via1(self, x: float, y: float) -> None:
        self.box(METAL1, x - PATCH_X / 2, y - PATCH_Y / 2, x + PATCH_X / 2, y + PATCH_Y / 2)
        self.square(VIA1, x, y, VIA)

    def label(self, net: str, layer, x: float, y: float, size: float = TRACK) -> None:
        self.box((layer[0], PIN), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=TEXT))


@dataclass
class Column:
    x0: float
    width: float = 0.0
    height: float = 0.0
    nets: list[str] = field(default_factory=list)
    tracks: list[tuple[str, float]] = field(default_factory=list)   # net, y of the Metal2 tracks
    trunks: dict[str, float] = field(default_factory=dict)           # net, x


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


def lay_tracks(drawing: Drawing, nets: list[str], y: float, x0: float, x1: float) -> tuple[dict[str, float], float]:
    """Metal2 tracks from height y up, one pitch apart, an empty name leaving its slot free.
    Returns each net's track height and the height above the last slot."""
    heights = {}
    for net in nets:
        if net:
            heights[net] = y + TRACK / 2
            drawing.track(net, heights[net], x0, x1)
        y += TRACK_PITCH
    return heights, y


def draw_row(drawing: Drawing, column: Column, tie: str, row: list[Placed], width: float, y: float) -> float:
    """Draws one row from height y across the column; returns the row's top."""
    variants = drawing.variants
    x0, x1 = column.x0, column.x0 + width

    # tie under the tracks
    tracks: list[tuple[str, float]] = []
    if tie in ("nmos", "pmos"):
        height = PTAP if tie == "nmos" else NTAP
        tie_net = "vss" if tie == "nmos" else "vdd"
        drawing.place(tie_cell(tie, width)[0], x0, y)
        centre = y + height / 2
        drawing.track(tie_net, centre, x0, x1)
        tracks.append((tie_net, centre))
        for index in range(int((width - 0.6) / 2.0) + 1):
            drawing.square(VIA1, x0 + 0.4 + 2.0 * index, centre, VIA)
        y += height + ROW_GAP

    # source and drain tracks
    lower = []
    tie_track = {tracks[0][0]: tracks[0][1]} if tracks else {}
    for placed in row:
        for net in (placed.stripes if placed.kind != "rppd" else [placed.ends[0]]):
            if net not in lower and net not in tie_track:
                lower.append(net)
    lower_y = dict(tie_track)
    # Where every device is tall enough, the tracks run over the active area and no stripe leaves it.
    heights = [variants[placed.variant].height for placed in row if placed.kind != "rppd"]
    over = len(heights) == len(row) and min(heights) >= len(apart(lower)) * TRACK_PITCH + 0.8
    base = y + 0.40 if over else None
    y = base + 0.40 if over else y
    placed_y, y = lay_tracks(drawing, apart(lower), y, x0, x1)
    lower_y |= placed_y
    tracks += placed_y.items()
    base = base if over else y + 0.40

    # devices
    first_x = x = x0 + (width - row_width(row, variants)) / 2
    tops = []
    heads = []      # (x, y from, net) of Metal1 lines that go up to a gate track
    for placed in row:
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
            x += variant.width + RESISTOR_GAP
            continue
        drawing.place(variant.cell, x, base)
        for net, stripe in zip(placed.stripes, variant.stripes):
            # a stripe on the tie's net reaches the tie's own Metal1, which has its vias already
            if net in tie_track or not over:
                drawing.box(METAL1, x + stripe - STRIPE / 2, lower_y[net] - PATCH_Y / 2, x + stripe + STRIPE / 2, base)
            if net not in tie_track:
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
        x += variant.width + DEVICE_GAP

    # gate tracks, and the resistors' upper ends
    upper_y, y = lay_tracks(drawing, apart(list(dict.fromkeys(net for _, _, net in heads))), max(tops) + 0.50, x0, x1)
    tracks += upper_y.items()
    for centre, start, net in heads:
        drawing.box(METAL1, centre - GATE_LINE / 2, start, centre + GATE_LINE / 2, upper_y[net] + PATCH_Y / 2)
        drawing.via1(centre, upper_y[net])

    if tie == "pmos":
        # one pSD over the row, as the PCells' own pSD would leave gaps under 0.31 um (pSD.b)
        drawing.box(PSD, first_x - 0.18, base - 0.30,
                    x - DEVICE_GAP + 0.18, max(tops) - HEAD_GAP - HEAD + 0.30)
        drawing.box(NWELL, x0 - WELL_MARGIN, tracks[0][1] - NTAP / 2 - WELL_MARGIN,
                    x1 + WELL_MARGIN, max(tops) + WELL_MARGIN)
    column.tracks += tracks
    for net, _ in tracks:
        if net not in column.nets:
            column.nets.append(net)
    return y + ROW_GAP


def build(output: Path) -> None:
    cells = summer_cells()
    devices = summer_devices(cells)
    columns = [gilbert_column(devices, tap) for tap in range(5)] + [tia_column(devices), resistor_column(devices)]
    capacitor = devices["xtia.xccomp"]
    check_drawn({name: device for name, device in devices.items() if device.model != "cap_cmim"}, columns)

    # every PCell variant; the ties follow once the column widths are known
    requests = {}
    for rows in columns:
        for _, row in rows:
            for placed in row:
                requests[placed.variant] = (placed.kind, placed.params)
    requests["cmim_ccomp"] = ("cmim", {"w": f"{capacitor.w:.4g}u", "l": f"{capacitor.l:.4g}u"})

    with tempfile.TemporaryDirectory() as folder:
        library, variants = evaluate_pcells(requests, Path(folder))
        sizes = []
        for rows in columns:
            width = max(max(row_width(row, variants) for _, row in rows) + 1.0, MIN_COLUMN)
            sizes.append(width)
        ties = {}
        for rows, width in zip(columns, sizes):
            for tie, _ in rows:
                if tie in ("nmos", "pmos"):
                    name, kind, params = tie_cell(tie, width)
                    ties[name] = (kind, params)
        tie_library, _ = evaluate_pcells(ties, Path(folder))
    for cell in tie_library.cells:
        library.add(cell)
    drawing = Drawing(library, variants)

    # columns of rows
    placed_columns = []
    x = 0.0
    for rows, width in zip(columns, sizes):
        column = Column(x)
        y = 0.0
        for tie, row in rows:
            y = draw_row(drawing, column, tie, row, width, y)
        column.width, column.height = width, y
        placed_columns.append(column)
        x += width + COLUMN_GAP

    # capacitor column: bottom plate to vdd, top plate to vbp
    if capacitor.nets[:2] != ["xtia.vbp", "vdd"]:
        raise SystemExit(f"{capacitor.name}: plates on {capacitor.nets[:2]}, drawn for top vbp and bottom vdd")
    cap = variants["cmim_ccomp"]
    cap_column = Column(x)
    cap_x = x + 2.6
    drawing.place("cmim_ccomp", cap_x, 0.6)
    vdd_x, vdd_y = x + 1.2, 2.6
    drawing.box(METAL5, vdd_x - 0.6, vdd_y - 0.6, cap_x, vdd_y + 0.6)
    stack(drawing, vdd_x, vdd_y, METAL3, METAL5)
    vbp_x, vbp_y = cap_x + cap.width + 2.6, 3.0
    drawing.box(TOPMETAL1, cap_x + cap.width - 2.0, vbp_y - 1.0, vbp_x + 1.0, vbp_y + 1.0)
    drawing.box(METAL5, vbp_x - 1.0, vbp_y - 1.0, vbp_x + 1.0, vbp_y + 1.0)
    drawing.square(TOPVIA1, vbp_x, vbp_y, 0.42)
    stack(drawing, vbp_x, vbp_y, METAL3, METAL5)
    cap_column.nets = ["vdd", "xtia.vbp"]
    cap_column.trunks = {"vdd": vdd_x, "xtia.vbp": vbp_x}
    cap_column.width, cap_column.height = vbp_x + 1.0 - x, cap.height + 1.2
    landing = {"vdd": vdd_y, "xtia.vbp": vbp_y}
    stacks = [(vdd_x, vdd_y), (vbp_x, vbp_y)]

    # trunks of every column
    ports = cells["summer"].ports
    everywhere = placed_columns + [cap_column]
    for column in placed_columns:
        if (len(column.nets) + 4) * TRUNK_PITCH + 0.6 > column.width:
            raise SystemExit(f"column at x={column.x0}: {len(column.nets)} trunks do not fit in {column.width:.1f} um")
        nets = [net for net in apart(column.nets) if net]
        paired = {net for pair in pairs(nets) for net in pair}
        steps = [TRUNK_PITCH * (2 if net in paired or previous in paired else 1)
                 for previous, net in zip(nets, nets[1:])]
        offset = (column.width - sum(steps)) / 2
        column.trunks = {net: column.x0 + offset + sum(steps[:index]) for index, net in enumerate(nets)}
    shared = [net for net in dict.fromkeys(net for column in everywhere for net in column.nets)
              if sum(net in column.nets for column in everywhere) > 1 or net in ("outp", "outn", "vdd", "vss", "ibias")]

    # Metal4 channel: each shared net runs at the height of its own tracks, on a free slot
    channel = {}
    taken: list[tuple[float, float, float]] = [(stack_y, x - 1.0, x + 1.0) for x, stack_y in stacks]
    paired = {net for pair in pairs(shared) for net in pair}
    for net in sorted(shared, key=lambda net: net not in paired):
        xs = [column.trunks[net] for column in everywhere if net in column.trunks]
        span = (min(xs) - 0.6, max(xs) + 0.6)
        heights = sorted(y for column in everywhere for track_net, y in column.tracks if track_net == net)
        wanted = heights[len(heights) // 2] if heights else landing[net]
        clearance = PAIR_CLEARANCE if net in paired else TRACK_PITCH
        for step in range(400):
            y = round((wanted + (step // 2 + 1) * TRACK_PITCH / 2 * (1 if step % 2 else -1)) / 0.05) * 0.05
            if all(abs(y - other) >= clearance or span[1] < low or span[0] > high
                   for other, low, high in taken):
                break
        else:
            raise SystemExit(f"no channel slot for {net}")
        channel[net] = y
        taken.append((y, span[0] - 0.3, span[1] + 0.3))
        drawing.box(METAL4, span[0], y - TRACK / 2, span[1], y + TRACK / 2)
    for column in everywhere:
        for net, x in column.trunks.items():
            ys = [y for track_net, y in column.tracks if track_net == net]
            ys += [landing[net]] if column is cap_column else []
            ends = list(ys)
            if net in channel:
                ends.append(channel[net])
            elif net in ports:
                # a port of one column is labelled on its first track, inside the block
                drawing.label(net, METAL2, column.x0 + 0.3, min(ys))
            if len(ends) < 2:
                continue    # one track already joins the whole net
            drawing.box(METAL3, x - TRUNK / 2, min(ends) - TRACK / 2, x + TRUNK / 2, max(ends) + TRACK / 2)
            for y in ys:
                if not (column is cap_column and y == landing[net]):
                    drawing.square(VIA2, x, y, VIA)
            if net in channel:
                drawing.square(VIA3, x, channel[net], VIA)
    for net in ports:
        if net in channel:
            xs = [column.trunks[net] for column in everywhere if net in column.trunks]
            drawing.label(net, METAL4, min(xs) - 0.3, channel[net])
    missing = [net for net in ports if net not in channel and not any(net in column.trunks for column in everywhere)]
    if missing:
        raise SystemExit(f"ports with no wire: {missing}")

    library.add(drawing.top)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(output))
    minimum, maximum = drawing.top.bounding_box()
    print(f"{output}: {maximum[0] - minimum[0]:.1f} x {maximum[1] - minimum[1]:.1f} um")


def stack(drawing: Drawing, x: float, y: float, low, high) -> None:
    """Vias from Metal3 up to Metal5 at one point, each metal 0.6 um square."""
    order = [METAL3, VIA3, METAL4, VIA4, METAL5]
    for layer in order[order.index(low):order.index(high) + 1]:
        drawing.square(layer, x, y, VIA if layer in (VIA3, VIA4) else 0.6)


def plot(gds: Path, png: Path) -> None:
    """The drawn layers of the top cell, flattened, as a small picture for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    top = next(cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "summer")
    layers = [(NWELL, "#f0e0a0"), (ACTIV, "#60b060"), (GATPOLY, "#d04040"), (METAL1, "#4060d0"),
              (METAL2, "#a050c0"), (METAL3, "#30a0a0"), (METAL4, "#d08030"), (METAL5, "#808080"),
              (TOPMETAL1, "#505050")]
    figure, axes = plt.subplots(figsize=(7.5, 3.6), dpi=120)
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
    axes.set_title("summer: taps 0 to 4, TIA, R2 and R3, compensation capacitor")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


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
