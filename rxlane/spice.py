"""ngspice runs for the lane benches, under signoff or on a designer's corner."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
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
        """The corner that a signoff command bench runs at."""
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))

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


def _inline(path: Path) -> str:
    if not path.exists():
        raise SimulationError(f"missing circuit {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        lines.append(_inline(path.parent / match.group(1)) if match else line + "\n")
    return "".join(lines)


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
