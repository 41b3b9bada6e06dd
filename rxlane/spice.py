"""ngspice runs for the lane benches, under signoff or on a designer's corner."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "bcs", "wcs")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_signoff(cls) -> "Corner":
        """The corner that a signoff command bench runs at.

        The cells are signoff's netlist with the parallel fingers of each extracted device written as
        one instance with a multiplier (merge_fingers), which ngspice solves several times faster.
        """
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        workdir = Path(os.environ["SIGNOFF_DIR"])
        netlist = workdir / "cells_merged.spice"
        netlist.write_text(merge_fingers(read_netlist(Path(os.environ["SIGNOFF_NETLIST"]))))
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]), netlist, workdir)

    @classmethod
    def local(cls, name: str, workdir: Path, cells: list[str] | None = None) -> "Corner":
        """A designer's corner outside signoff: models of the locked corner, cells from circuits/."""
        limits = tomllib.loads((ROOT / "signoff" / "rxlane.limits.toml").read_text())
        corners = {corner["name"]: corner for corner in limits["corner"]}
        if name not in corners:
            raise SimulationError(f"unknown corner {name!r}; the limits define {sorted(corners)}")
        corner = corners[name]
        return cls._build(name, corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                          corner.get("cap", "typ"), workdir, cells)

    @classmethod
    def crossed(cls, name: str, process: str, vdd: float, temp: float, res: str, cap: str, workdir: Path,
                cells: list[str] | None = None) -> "Corner":
        """A corner off the locked ones, from its own process, supply, temperature and passive corners."""
        if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(temp)):
            raise SimulationError(f"corner {name}: supply {vdd!r} V or temperature {temp!r} C is not usable")
        return cls._build(name, process, float(vdd), float(temp), res, cap, workdir, cells)

    @classmethod
    def _build(cls, name: str, process: str, vdd: float, temp: float, res: str, cap: str, workdir: Path,
               cells: list[str] | None) -> "Corner":
        for kind, value, known in (("process", process, PROCESSES), ("res", res, PASSIVES), ("cap", cap, PASSIVES)):
            if value not in known:
                raise SimulationError(f"corner {name}: unknown {kind} corner {value!r}; expected one of {known}")
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        models = KIT / "models"
        header = workdir / "header.spice"
        header.write_text(
            f"* {name}\n"
            f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".lib {models}/cornerRES.lib res_{res}\n"
            f".lib {models}/cornerCAP.lib cap_{cap}\n"
            f".lib {models}/cornerDIO.lib dio_{process}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")
        if cells is None:
            config = tomllib.loads((ROOT / "signoff" / "rxlane.toml").read_text())
            cells = config["library"]["cells"]
        netlist = workdir / "cells.spice"
        netlist.write_text("".join(_inline(ROOT / "circuits" / f"{cell}.spice") for cell in cells))
        return cls(name, vdd, temp, header, netlist, workdir)


def read_netlist(path: Path) -> str:
    """A netlist file with its .include lines replaced by the files they name."""
    return _inline(Path(path))


MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def merge_fingers(text: str) -> str:
    """The netlist with identical parallel MOS fingers of a subcircuit as one instance with m=N.

    An extracted layout lists every finger as a device. Fingers on the same four nets with the same
    parameters are one device with a multiplier, which the kit's models pass to PSP as mult, so the
    circuit is unchanged. Drain and source may be listed either way round: the swapped finger is turned
    back, with its drain and source areas and perimeters. No mismatch sample is run on a merged netlist,
    where the fingers would share one draw.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise SimulationError("merge_fingers: continuation lines are not expected in a netlist of cells")
    groups: dict[tuple, list] = {}
    output: list = []
    subckt = ""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if not (words and words[0][0] in "xX" and len(nodes) == 5 and nodes[4].lower() in MERGED_MODELS):
            output.append(line)
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "m" in params:
            output.append(line)
            continue
        drain, gate, source, bulk = (node.lower() for node in nodes[:4])
        if source < drain:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in params or second in params:
                    params[first], params[second] = params.get(second), params.get(first)
                    if params[first] is None or params[second] is None:
                        raise SimulationError(f"merge_fingers: {words[0]} gives only one of {first} and {second}")
        key = (subckt, nodes[4].lower(), drain, gate, source, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [line, 0]
            output.append(key)
        groups[key][1] += 1
    # A device of one finger keeps its line as it was; the first finger of a group stands for all.
    written = []
    for item in output:
        if isinstance(item, str):
            written.append(item)
            continue
        line, count = groups[item]
        written.append(line if count == 1 else f"{line} m={count}")
    return "\n".join(written) + "\n"


def _inline(path: Path) -> str:
    if not path.exists():
        raise SimulationError(f"missing circuit {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        lines.append(_inline(path.parent / match.group(1)) if match else line + "\n")
    return "".join(lines)


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str = ""
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[Element]

    def nets(self) -> set[str]:
        return set(self.ports).union(*(element.nodes for element in self.elements))


# terminals of each element letter; x takes every node before its model
TERMINALS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "l": 2, "m": 4, "q": 3,
             "r": 2, "v": 2}


def subcircuits(text: str) -> dict[str, Subcircuit]:
    """The subcircuits of a netlist by name, all names in lower case as ngspice sees them."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError(f"netlist starts with a continuation line: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {tokens[1]} is defined inside {current.name}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subcircuit(tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise SimulationError(f"{line} without a .subckt")
            cells[current.name] = current
            current = None
        elif current is not None and not tokens[0].startswith("."):
            if tokens[0][0] == "x":
                words = [token for token in tokens[1:] if "=" not in token]
                if not words:
                    raise SimulationError(f"{current.name}: instance {tokens[0]} names no subcircuit")
                params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                current.elements.append(Element(tokens[0], words[:-1], words[-1], params))
            else:
                count = TERMINALS.get(tokens[0][0], 0)
                current.elements.append(Element(tokens[0], tokens[1:1 + count]))
    if current is not None:
        raise SimulationError(f"subcircuit {current.name} has no .ends")
    return cells


def run(corner: Corner, name: str, body: str) -> Path:
    """Runs one deck in its own folder under the corner's work folder and returns that folder.

    The body holds the circuit and a .control block. Output files are written relative to the folder.
    """
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\n" + "".join(f"osdi '{KIT / 'osdi' / lib}'\n" for lib in OSDI))
    deck = folder / "deck.cir"
    deck.write_text(f"{name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    # A Newton pass that meets a singular matrix or a homotopy step that fails hands over to the next
    # step (gmin, then source stepping); ngspice reports an operating point that never converges as an
    # error, and every caller checks that its outputs were written.
    failures = [line for line in log.splitlines()
                if re.search(r"\berror\b|failed|singular|timestep too small|aborted", line, re.IGNORECASE)
                and not re.search(r"gmin stepping failed|source stepping failed|^Warning: singular matrix",
                                  line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        detail = "; ".join(failures[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"{name} at {corner.name}: {detail} (log in {folder / 'ngspice.log'})")
    return folder


def read_table(path: Path, columns: int | None = None) -> np.ndarray:
    """Reads a wrdata file. Each vector comes as a pair of columns (scale, value)."""
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"empty simulation output {path}")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return data


def measures(folder: Path, names: list[str]) -> dict[str, float]:
    """Reads 'name = value' lines that a deck printed with .meas or echo."""
    log = (folder / "ngspice.log").read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"{folder.name}: no value for {name}")
        values[name] = float(match.group(1))
    return values


def operating_point(corner: Corner, name: str, circuit: str) -> dict[str, float]:
    """Node voltages of a circuit's operating point (the circuit without a .control block)."""
    folder = run(corner, name, circuit + "\n.control\nop\nprint all\n.endc\n")
    log = (folder / "ngspice.log").read_text()
    values = {node: float(value) for node, value in
              re.findall(r"^([\w.]+) = ([-+0-9.eE]+)$", log, re.MULTILINE) if "#" not in node}
    if not values:
        raise SimulationError(f"{name} at {corner.name}: no node voltages in the operating point")
    return values


def nodesets(values: dict[str, float]) -> str:
    """Initial guesses for the next operating point. A large lane converges in one Newton pass from
    a nearby solution, where a cold start needs gmin stepping and takes several times as long."""
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in values.items())
