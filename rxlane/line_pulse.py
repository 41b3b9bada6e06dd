"""The delay line's pulse in place at its operating level against the same pulse from its AC.

    python3 -m rxlane.line_pulse RUN [RUN ...]

RUN is the folder of one corner of a lane bench run (signoff sim signoff/rxlane.toml lane --corner CORNER
--out DIR gives DIR/spec/lane/CORNER), which holds that corner's models, cells and the trained codes.
"""

import re
import sys
from pathlib import Path

import numpy as np

from rxlane import bench, model, spice

NODES = ("x0", "x1", "x2", "x3", "x4", "tia")
# an isolated one, then a run of eight ones, each after 24 zeros
PATTERN = np.array([0] * 24 + [1] + [0] * 24 + [1] * 8 + [0] * 24)
PULSE_BIT = 24
RUN_END_BIT = 56
LEVELS = (1.0, 0.2)
STEP_S = 5e-12
SHIFTS_PS = np.arange(-80, 81, 2)
CORNERS = {"tt": (1.2, 27), "slow": (1.14, 100), "fast": (1.26, -20)}


def trained_codes(log: str) -> dict:
    """Taps, thresholds and delay code that a lane run printed."""
    found = {match.group(1): float(match.group(2)) for match in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    names = [f"tap{k}_code" for k in range(5)] + [f"threshold{k}_code" for k in range(4)] + ["delay_code"]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"lane log lacks {', '.join(missing)}")
    return {"taps": [int(found[f"tap{k}_code"]) for k in range(5)],
            "thresholds": [int(found[f"threshold{k}_code"]) for k in range(4)], "delay": int(found["delay_code"])}


def best_shift_ps(time_s, real, predicted, start_s, stop_s, shifts_ps=SHIFTS_PS) -> float:
    """The delay (ps) of real against predicted that fits them best by least squares over a window."""
    time_s, real, predicted = (np.asarray(array, float) for array in (time_s, real, predicted))
    if time_s.ndim != 1 or real.shape != time_s.shape or predicted.shape != time_s.shape:
        raise ValueError("time, real and predicted must be 1-D arrays of one length")
    if not (np.all(np.isfinite(real)) and np.all(np.isfinite(predicted))) or np.any(np.diff(time_s) <= 0):
        raise ValueError("waves not finite or time not increasing")
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if np.count_nonzero(inside) < 8:
        raise ValueError("the window holds fewer than 8 points")
    errors = [np.sum((np.interp(time_s[inside] + shift * 1e-12, time_s, real) - predicted[inside]) ** 2)
              for shift in shifts_ps]
    return float(shifts_ps[int(np.argmin(errors))])


def pattern_pwl(level: float, sign: int) -> str:
    swing = bench.TX_SWING * level
    points = [(0.0, bench.TX_COMMON_MODE - sign * swing / 4)]
    previous = -1
    for n, bit in enumerate(PATTERN):
        new = 1 if bit else -1
        if new != previous:
            edge = bench.TX_START + n * bench.UI
            points.append((edge - bench.TX_EDGE / 2, bench.TX_COMMON_MODE + sign * previous * swing / 4))
            points.append((edge + bench.TX_EDGE / 2, bench.TX_COMMON_MODE + sign * new * swing / 4))
            previous = new
    return " ".join(f"{time:.4e} {value:.4f}" for time, value in points)


def transient(corner: spice.Corner, codes: dict, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Time and the six differential waves (x0 to x4, TIA output) of the analog path for PATTERN."""
    emf = f"vtxp txsp 0 pwl({pattern_pwl(level, 1)})\nvtxn txsn 0 pwl({pattern_pwl(level, -1)})"
    clocks = "vck0 ck0s 0 0\nrck0 ck0s ck0in 50\nvck180 ck180s 0 0\nrck180 ck180s ck180in 50"
    pins = bench.code_pins(codes["taps"], codes["thresholds"], codes["delay"])
    stop = bench.TX_START + len(PATTERN) * bench.UI
    waves = " ".join(f"v(xana.{node}p)-v(xana.{node}n)" for node in NODES[:-1]) + " v(tiap)-v(tian)"
    body = (bench.front_end("channel_14db", emf) + clocks + bench.lane_instance(pins, corner.vdd, 1)
            + f".control\ntran 2p {stop * 1e9:.3f}n 0 {STEP_S:g}\nwrdata pulse.txt {waves}\n.endc\n")
    folder = spice.run(corner, f"line_pulse_{level:g}", body)
    table = spice.read_table(folder / "pulse.txt", 2 * len(NODES))
    return table[:, 0], table[:, 1::2]


def predicted(data: model.LaneData, codes: dict, grid: np.ndarray, level: float) -> np.ndarray:
    """The same six waves from the model's AC composition, (len(grid), 6)."""
    sent = model._transmitted(data, model._bins(data)) * level
    spectra = []
    for k in range(5):
        transfer = data.tap_inputs[codes["delay"], k]
        dc = (4 * abs(transfer[0]) - abs(transfer[1])) / 3 * np.sign(transfer[0].real)
        spectra.append(np.concatenate([[dc], transfer[:-1]]) * sent)
    spectra.append(model._weights(data, codes["taps"]) @ model._tap_spectra(data)[codes["delay"]] * level)
    symbols = 2 * PATTERN - 1.0
    waves = np.zeros((grid.size, len(NODES)))
    for n in np.nonzero(symbols > 0)[0]:
        waves += 2 * model._synthesise(data, np.array(spectra), grid - bench.TX_START - n * bench.UI).T
    return waves


def compare(time_s, real, model_waves) -> dict:
    """Per node: pulse peak ratio and best delay of real against predicted, and the long-run level ratio.

    Both are taken from their own rest level before the pulse."""
    ui, start = bench.UI, bench.TX_START
    rest = (time_s > start + 15 * ui) & (time_s < start + (PULSE_BIT - 2) * ui)
    pulse = (time_s > start + (PULSE_BIT - 1) * ui) & (time_s < start + (PULSE_BIT + 11) * ui)
    long_run = (time_s > start + (RUN_END_BIT - 1) * ui) & (time_s < start + RUN_END_BIT * ui)
    figures = {}
    for index, node in enumerate(NODES):
        measured = real[:, index] - real[rest, index].mean()
        composed = model_waves[:, index] - model_waves[rest, index].mean()
        figures[node] = {
            "peak_ratio": float(measured[pulse].max() / composed[pulse].max()),
            "shift_ps": best_shift_ps(time_s, measured, composed, start + (PULSE_BIT - 1) * ui,
                                      start + (PULSE_BIT + 11) * ui),
            "long_run_ratio": float(measured[long_run].mean() / composed[long_run].mean()),
        }
    return figures


def run(folder: Path) -> dict:
    folder = Path(folder).resolve()
    name = folder.name
    if name not in CORNERS:
        raise spice.SimulationError(f"{folder}: the last folder names no corner of {sorted(CORNERS)}")
    for needed in ("header.spice", "cells_merged.spice", "command.log"):
        if not (folder / needed).exists():
            raise spice.SimulationError(f"{folder} holds no {needed}; give the corner folder of a lane run")
    vdd, temp = CORNERS[name]
    workdir = spice.ROOT / "build" / "work" / "line_pulse" / name
    workdir.mkdir(parents=True, exist_ok=True)
    corner = spice.Corner(name, vdd, temp, folder / "header.spice", folder / "cells_merged.spice", workdir)
    codes = trained_codes((folder / "command.log").read_text())
    data, _ = bench.characterise(corner, full=False, jobs=2)
    result = {}
    for level in LEVELS:
        time_s, real = transient(corner, codes, level)
        grid = np.arange(bench.TX_START, time_s[-1], STEP_S)
        measured = np.column_stack([np.interp(grid, time_s, real[:, k]) for k in range(len(NODES))])
        result[level] = compare(grid, measured, predicted(data, codes, grid, level))
    return {"corner": name, "codes": codes, "levels": result}


def main() -> None:
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for folder in sys.argv[1:]:
        found = run(Path(folder))
        print(f"{found['corner']}: taps {found['codes']['taps']}, delay code {found['codes']['delay']}")
        for level, nodes in found["levels"].items():
            print(f"  transmitter at {level * bench.TX_SWING:.2f} Vppd")
            for node, figures in nodes.items():
                print(f"    {node:4s} pulse peak {figures['peak_ratio']:.3f} of the AC's, delayed "
                      f"{figures['shift_ps']:+.0f} ps, long run {figures['long_run_ratio']:.3f} of the AC's")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"line_pulse failed: {error}", file=sys.stderr)
        sys.exit(1)
