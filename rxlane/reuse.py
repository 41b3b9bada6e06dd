"""Block characterisations shared by the benches of one corner.

The blocks, lane, lane_long and lane_short benches start side by side and characterise the same
blocks at the same corner. The first to ask for a result simulates it while the others wait on a
lock, and they then read what it stored. A result is stored under a digest of everything that it
can depend on: the corner's models and cells, the circuits, channels and benches, the rxlane
sources and the call's own arguments. A clean build starts with none stored.
"""

import fcntl
import hashlib
import os
import pickle
import sys
from pathlib import Path

from rxlane import spice

ROOT = spice.ROOT
STORE = ROOT / "build" / "reuse"
SOURCES = ("rxlane/**/*.py", "circuits/*.spice", "channel/*.spice", "benches/*.sp")


def digest(corner: spice.Corner, what: str, arguments: tuple = ()) -> str:
    """Names a result by its corner, its sources and its arguments."""
    hasher = hashlib.sha256()
    hasher.update(f"{what}|{corner.name}|{corner.vdd!r}|{corner.temp!r}|{arguments!r}\n".encode())
    # Comment lines name the bench that the netlist was written for, and nothing that simulates.
    for path in (corner.header, corner.netlist):
        lines = Path(path).read_text().splitlines()
        hasher.update("\n".join(line for line in lines if not line.startswith("*")).encode())
    files = sorted(path for pattern in SOURCES for path in ROOT.glob(pattern))
    if not files:
        raise spice.SimulationError(f"no sources under {ROOT} to name a stored result by")
    for path in files:
        hasher.update(str(path.relative_to(ROOT)).encode())
        hasher.update(path.read_bytes())
    return hasher.hexdigest()[:24]


def once(corner: spice.Corner, what: str, compute, *arguments):
    """compute(corner, *arguments), simulated by the first bench that asks and read by the others.

    A compute that raises stores nothing, so the next bench that asks simulates it again.
    """
    key = digest(corner, what, arguments)
    STORE.mkdir(parents=True, exist_ok=True)
    stored = STORE / f"{what}_{key}.pickle"
    with open(STORE / f"{what}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            with open(stored, "rb") as handle:
                entry = pickle.load(handle)
            print(f"[{corner.name}] {what}: the result simulated in {entry['folder']}", file=sys.stderr, flush=True)
            return entry["result"]
        result = compute(corner, *arguments)
        partial = stored.with_suffix(".partial")
        with open(partial, "wb") as handle:
            pickle.dump({"folder": str(corner.workdir), "result": result}, handle)
        os.replace(partial, stored)
        return result
