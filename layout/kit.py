"""What every block layout shares: layers, netlist sizes, the kit's PCells and drawing primitives."""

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
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
MIM = (36, 0)
RESISTOR = (128, 0)     # rppd body marker, drawn by the PCell
PIN, TEXT = 2, 25       # datatype of a pin shape, texttype of a label

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# rules (um)
GRID, VIA, TOP_VIA, CONTACT, METAL_SPACE = 0.005, 0.19, 0.42, 0.16, 0.21
PATCH_X, PATCH_Y = 0.26, 0.31   # Metal1 round a Via1: 0.035 a side across, 0.06 along (V1.c, V1.c1)
HEAD = 0.30             # poly head round a 0.16 contact (Cnt.a, Cnt.d)
HEAD_GAP = 0.18         # active edge to the poly head (Gat.d, Cnt.e)
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


def snap(value: float) -> float:
    return round(value / GRID) * GRID


# netlist sizes

@dataclass
class Device:
    name: str           # hierarchical, e.g. xtap0.xtailp
    model: str
    nets: list[str]     # drain gate source bulk, or the two ends (and body) of a passive
    w: float            # um
    l: float            # um
    ng: int

    @property
    def finger(self) -> float:
        return self.w / self.ng


def value(text: str) -> float:
    """A SPICE length in um: a bare number is in metres, as SPICE reads it (w=1e-6 is 1 um)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1e6, "u": 1, "n": 1e-3, "p": 1e-6}.get(match.group(2).lower()) if match else None
    if scale is None:
        raise SystemExit(f"unreadable size {text!r}")
    return float(match.group(1)) * scale


def read_devices(netlist: Path, top: str) -> tuple[list[str], dict[str, Device]]:
    """The ports of a subcircuit and every device below it, flat, with the top level's net names."""
    cells = spice.subcircuits(spice.read_netlist(netlist))
    if top not in cells:
        raise SystemExit(f"{netlist}: no subcircuit {top}")
    devices: dict[str, Device] = {}

    def walk(name: str, prefix: str, mapping: dict) -> None:
        for element in cells[name].elements:
            nets = [mapping.get(net, f"{prefix}{net}") for net in element.nodes]
            if element.model in cells:
                walk(element.model, f"{prefix}{element.name}.", dict(zip(cells[element.model].ports, nets)))
                continue
            if element.model not in KINDS:
                raise SystemExit(f"{prefix}{element.name}: no layout draws a {element.model}")
            params = element.params
            if int(params.get("m", 1)) != 1:
                raise SystemExit(f"{prefix}{element.name}: m={params['m']}; draw the copies as devices of their own")
            devices[f"{prefix}{element.name}"] = Device(f"{prefix}{element.name}", element.model, nets,
                                                        value(params["w"]), value(params["l"]), int(params.get("ng", 1)))

    walk(top, "", {port: port for port in cells[top].ports})
    return list(cells[top].ports), devices


def check_bulk(device: Device) -> None:
    """Every MOS bulk and resistor body on the supply that the layouts tie it to."""
    terminal, index, expected = {"sg13_lv_nmos": ("bulk", 3, "vss"), "sg13_lv_pmos": ("bulk", 3, "vdd"),
                                 "rppd": ("body", 2, "vss")}.get(device.model, ("", 0, ""))
    if expected and device.nets[index] != expected:
        raise SystemExit(f"{device.name}: {terminal} on {device.nets[index]}, but the layouts tie every "
                         f"{device.model} to {expected}")


def check_placed(devices: dict[str, Device], drawn: dict[str, int]) -> None:
    """Every netlist device drawn exactly once with all of its fingers, and nothing else drawn."""
    for name, device in devices.items():
        expected = device.ng if device.model in ("sg13_lv_nmos", "sg13_lv_pmos") else 1
        if drawn.get(name, 0) != expected:
            raise SystemExit(f"{name}: {drawn.get(name, 0)} of {expected} fingers drawn")
    extra = sorted(set(drawn) - set(devices))
    if extra:
        raise SystemExit(f"drawn but not in the netlist: {extra}")


# kit PCells

@dataclass
class Variant:
    """One evaluated PCell, with what the wiring needs to know of it."""
    cell: str
    kind: str
    width: float = 0.0          # active (MOS), body (resistor) or plate (MIM) width
    height: float = 0.0
    stripes: list[float] = field(default_factory=list)   # source and drain stripe centres
    gates: list[tuple[float, float]] = field(default_factory=list)  # finger left and right edges
    pads: list[tuple[float, float, float, float]] = field(default_factory=list)  # resistor end pads, bottom first


def mos(device: Device, fingers: int) -> tuple[str, dict]:
    """PCell kind and parameters of `fingers` fingers of a device."""
    return KINDS[device.model], {"w": f"{device.finger * fingers:.4g}u", "l": f"{device.l:.4g}u", "ng": fingers}


def passive(device: Device) -> tuple[str, dict]:
    return KINDS[device.model], {"w": f"{device.w:.4g}u", "l": f"{device.l:.4g}u"}


def tie(kind: str, width: float, height: float) -> tuple[str, dict]:
    """A substrate tie (ptap1) or well tie (ntap1) of the given size."""
    return kind, {"w": f"{width:.3f}u", "l": f"{height:.2f}u"}


def variant_name(kind: str, params: dict) -> str:
    size = "_".join(f"{key}{params[key]}" for key in sorted(params))
    return re.sub(r"[^A-Za-z0-9_]", "p", f"{kind}_{size}")


def evaluate_pcells(requests: list[tuple[str, dict]]) -> tuple[gdstk.Library, dict[str, Variant]]:
    """Builds every PCell variant once with KLayout and reads the result into gdstk, keyed by variant_name."""
    base = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if "PDK_ROOT" not in os.environ or not base.is_dir():
        raise SystemExit(f"no KLayout PCells of ihp-sg13g2 under {base} (is PDK_ROOT set?)")
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
    with tempfile.TemporaryDirectory() as folder:
        # On import the kit's library writes each PCell module it preprocesses to <temp dir>/<module>_pre.py,
        # a name shared by every process, and deletes it once loaded, so two builds at once take each
        # other's file away. The import runs with this build's own folder as Python's temp dir.
        shared_temp, tempfile.tempdir = tempfile.tempdir, folder
        try:
            import pya  # noqa: E402
            import sg13g2_pycell_lib  # noqa: F401,E402  (registers the SG13_dev library)
        finally:
            tempfile.tempdir = shared_temp

        layout = pya.Layout()
        layout.dbu = um = 0.001
        holder = layout.create_cell("pcell_holder")     # a lone variant is written only when instantiated
        variants = {}
        for kind, params in requests:
            name = variant_name(kind, params)
            if name in variants:
                continue
            cell = layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit's PCell library has no {kind}")
            cell.name = name
            holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
            boxes = {}
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                boxes[(info.layer, info.datatype)] = [shape.bbox() for shape in cell.each_shape(index)
                                                      if shape.is_box() or shape.is_polygon()]
            variant = variants[name] = Variant(name, kind)
            if kind in ("nmos", "pmos"):
                active = max(boxes[ACTIV], key=lambda box: box.area())
                variant.width, variant.height = active.width() * um, active.height() * um
                variant.stripes = sorted({box.center().x * um for box in boxes[METAL1] if box.height() == active.height()})
                variant.gates = sorted({(box.left * um, box.right * um) for box in boxes[GATPOLY]
                                        if box.height() > active.height()})
                if len(variant.gates) != int(params["ng"]) or len(variant.stripes) != len(variant.gates) + 1:
                    raise SystemExit(f"PCell {name}: {len(variant.gates)} fingers and {len(variant.stripes)} "
                                     f"stripes found for ng={params['ng']}")
            elif kind == "rppd":
                body = boxes[RESISTOR][0]
                variant.width, variant.height = body.width() * um, body.height() * um
                pads = sorted({(box.left, box.bottom, box.right, box.top) for box in boxes[METAL1]}, key=lambda pad: pad[1])
                if len(pads) != 2:
                    raise SystemExit(f"PCell {name}: {len(pads)} Metal1 end pads")
                variant.pads = [tuple(v * um for v in pad) for pad in pads]
            elif kind == "cmim":
                plate = boxes[MIM][0]
                variant.width, variant.height = plate.width() * um, plate.height() * um
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(Path(folder) / "pcells.gds"), options)
        library = gdstk.read_gds(str(Path(folder) / "pcells.gds"))
    library.remove(*[cell for cell in library.cells if cell.name == "pcell_holder"])
    return library, variants


# drawing

class Drawing:
    """A top cell drawn in a frame: local (x, y) goes to (x0 + sx x, y0 + sy y), sx and sy each 1 or -1."""

    def __init__(self, name: str, library: gdstk.Library, variants: dict[str, Variant]):
        self.library, self.variants, self.top = library, variants, gdstk.Cell(name)
        self.cells = {cell.name: cell for cell in library.cells}
        self.frame = (0.0, 0.0, 1, 1)
        self.shapes: list[tuple[tuple, str, tuple]] = []    # layer, net, box of wiring checked for spacing

    def at(self, x: float, y: float) -> tuple[float, float]:
        x0, y0, sx, sy = self.frame
        return x0 + sx * x, y0 + sy * y

    def box(self, layer, x0, y0, x1, y1, net: str = "") -> tuple:
        (a, b), (c, d) = self.at(x0, y0), self.at(x1, y1)
        corners = (snap(min(a, c)), snap(min(b, d)), snap(max(a, c)), snap(max(b, d)))
        self.top.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1]))
        if net:
            self.shapes.append((layer, net, corners))
        return corners

    def square(self, layer, x, y, size, net: str = "") -> None:
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def place(self, variant: str, x: float, y: float, flip_x: bool = False) -> None:
        """A PCell with its origin at local (x, y), reflected left to right where asked, and as the frame is."""
        mirror_x, mirror_y = flip_x != (self.frame[2] < 0), self.frame[3] < 0
        self.top.add(gdstk.Reference(self.cells[variant], tuple(snap(v) for v in self.at(x, y)),
                                     rotation=math.pi if mirror_x else 0, x_reflection=mirror_x != mirror_y))

    def gate_head(self, left: float, right: float, top: float) -> None:
        """Poly from a finger's edges at the active's top up to a head with its contact."""
        centre, half = (left + right) / 2, max(HEAD, right - left) / 2
        self.box(GATPOLY, left, top, right, top + HEAD_GAP)
        self.box(GATPOLY, centre - half, top + HEAD_GAP, centre + half, top + HEAD_GAP + HEAD)
        self.square(CONT, centre, top + HEAD_GAP + HEAD / 2, CONTACT)

    def via1(self, x: float, y: float) -> None:
        self.box(METAL1, x - PATCH_X / 2, y - PATCH_Y / 2, x + PATCH_X / 2, y + PATCH_Y / 2)
        self.square(VIA1, x, y, VIA)

    def stack(self, x: float, y: float, low, high, net: str = "", pad: float = 0.6) -> None:
        """Vias from metal `low` up to metal `high` at one point, each metal between them a square pad;
        Metal1 takes the Via1 patch, and Metal5 and TopMetal1 round a TopVia1 take 2 um."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            metal = METALS[index]
            if metal == METAL1:
                self.box(METAL1, x - PATCH_X / 2, y - PATCH_Y / 2, x + PATCH_X / 2, y + PATCH_Y / 2)
            else:
                size = 2.0 if TOPMETAL1 in METALS[first:last + 1] and metal in (METAL5, TOPMETAL1) else pad
                self.square(metal, x, y, size, net if index not in (first, last) else "")
            if index < last:
                self.square(VIAS[index], x, y, TOP_VIA if VIAS[index] == TOPVIA1 else VIA)

    def label(self, net: str, layer, x: float, y: float, size: float = 0.30) -> None:
        """A port: a pin shape and its text on one metal."""
        self.box((layer[0], PIN), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        px, py = self.at(x, y)
        self.top.add(gdstk.Label(net, (snap(px), snap(py)), layer=layer[0], texttype=TEXT))

    def check_spacing(self) -> None:
        """Wiring of different nets on one metal must keep the metal space."""
        by_layer: dict[tuple, list] = {}
        for layer, net, corners in self.shapes:
            by_layer.setdefault(layer, []).append((net, corners))
        for layer, boxes in by_layer.items():
            boxes.sort(key=lambda item: item[1][0])
            for index, (net, (x0, y0, x1, y1)) in enumerate(boxes):
                for other, (u0, v0, u1, v1) in boxes[index + 1:]:
                    if u0 >= x1 + METAL_SPACE:
                        break
                    if other != net and v0 < y1 + METAL_SPACE and y0 < v1 + METAL_SPACE:
                        raise SystemExit(f"layer {layer}: {net} at ({x0:.2f}, {y0:.2f}) comes within "
                                         f"{METAL_SPACE} um of {other} at ({u0:.2f}, {v0:.2f})")

    def write(self, output: Path) -> tuple[float, float]:
        self.check_spacing()
        self.library.add(self.top)
        output.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(output))
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
        return x1 - x0, y1 - y0


# pictures

PLOT_LAYERS = [(NWELL, "#f0e0a0"), (ACTIV, "#60b060"), (GATPOLY, "#d04040"), (METAL1, "#4060d0"),
               (METAL2, "#a050c0"), (METAL3, "#30a0a0"), (METAL4, "#d08030"), (METAL5, "#808080"),
               (TOPMETAL1, "#505050"), (RESISTOR, "#c04080")]


def plot(gds: Path, name: str, png: Path, title: str, width: float = 4.2, fontsize: float = 10) -> None:
    """The drawn layers of a top cell, flattened, as a small picture for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    top = next((cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == name), None)
    if top is None:
        raise SystemExit(f"{gds}: no top cell {name}")
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(width, min(max(width * (y1 - y0) / (x1 - x0), 3.0), 8.0) + 0.8), dpi=100)
    for (layer, datatype), colour in PLOT_LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.45))
    axes.set(xlim=(x0, x1), ylim=(y0, y1), aspect="equal", xlabel="x (um)", ylabel="y (um)")
    axes.set_title(title, fontsize=fontsize)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
