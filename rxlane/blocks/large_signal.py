"""Large-signal gain of the delay cells and the taps' lower pairs in place, against their small-signal gain."""

import numpy as np

from rxlane import spice
from rxlane.blocks import summer

CELLS = 4
TAPS = 5
# The transmitter's EMF is swept as a Norton current across its two 50 ohm resistors, so that one DC
# sweep moves both sides in antiphase: a current I is a differential EMF of 100 ohm times I.
NORTON_OHM = 100
SLOPE_EMF_V = 0.02
SWEEP_EMF_V = 0.8
SWEEP_STEP_V = 0.1
LOW_VPPD = 0.05
LONG_RUN_VPPD = 0.25
PAD_LONG_RUN_VPPD = 0.45
NODES = ["padp", "padn"] + [f"xana.x{k}{side}" for k in range(TAPS) for side in "pn"]


def _net(name: str) -> str:
    return name.split("__")[0] or name


def lower_pair_probes(netlist: str, tap: int) -> tuple[list[str], list[str]]:
    """ids probes of every finger of a tap's two lower-pair devices, on the schematic or the extracted
    summer, as the analog path (xana) holds it.

    An extracted device is several fingers (summer.CellNames finds one of them), each reporting its
    own share of the current with its multiplier included, so the pair's current is their sum.
    """
    names = summer.CellNames.of(netlist, "summer")
    cell = spice.subcircuits(netlist)["summer"]
    sides = []
    for device in ("xlowp", "xlown"):
        finger, model = names.device(f"xtap{tap}.{device}")
        if model != "sg13_lv_nmos":
            raise spice.SimulationError(f"summer: xtap{tap}.{device} is a {model}, not an sg13_lv_nmos")
        if names.hierarchical:
            fingers = [finger]
        else:
            element = next((element for element in cell.elements if element.name == finger), None)
            if element is None:
                raise spice.SimulationError(f"summer: no instance {finger} for xtap{tap}.{device}")
            drain, gate, source = (_net(net) for net in element.nodes[:3])
            fingers = [other.name for other in cell.elements
                       if other.model == model and len(other.nodes) >= 3 and _net(other.nodes[1]) == gate
                       and {_net(other.nodes[0]), _net(other.nodes[2])} == {drain, source}]
        sides.append([f"@n.xana.xsum.{name}.nsg13_lv_nmos[ids]" for name in fingers])
    return sides[0], sides[1]


def sweep_deck(circuit: str, nodesets: str, probes: list[str]) -> str:
    """The chain circuit with the Norton source, a small sweep for the slope at zero and the full sweep.

    The circuit must name its transmitter outputs txp and txn (behind the 50 ohm resistors).
    """
    if not probes:
        raise ValueError("no device probes to sweep")
    vectors = " ".join([f"v({node})" for node in NODES] + probes)
    slope = SLOPE_EMF_V / 2 / NORTON_OHM
    top = SWEEP_EMF_V / NORTON_OHM
    step = SWEEP_STEP_V / NORTON_OHM
    return (circuit + nodesets + "\n* transmitter EMF as a Norton current\niemf txn txp dc 0\n"
            f".control\nsave {vectors}\n"
            f"dc iemf {-slope:g} {slope:g} {2 * slope:g}\nwrdata slope.txt {vectors}\n"
            f"dc iemf {-top:g} {top:g} {step:g}\nwrdata sweep.txt {vectors}\n.endc\n")


def read_sweep(path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """(sweep values, vectors as columns) of a wrdata file of count vectors over one DC sweep."""
    table = spice.read_table(path, 2 * count)
    scale = table[:, 0::2]
    if not np.all(np.isfinite(table)) or not np.allclose(scale, scale[:, :1], rtol=0, atol=1e-12):
        raise spice.SimulationError(f"{path}: the vectors do not share one finite sweep")
    return scale[:, 0], table[:, 1::2]


def symmetric_steps(scale, values) -> np.ndarray:
    """value(+s) - value(-s) for every pair of symmetric sweep points, by increasing s (pairs, vectors)."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or values.ndim != 2 or values.shape[0] != scale.size or scale.size < 2:
        raise ValueError("expected a 1-D sweep and a table of one row per sweep point")
    if not np.all(np.isfinite(scale)) or not np.all(np.isfinite(values)) or np.any(np.diff(scale) <= 0):
        raise ValueError("sweep not finite and increasing, or values not finite")
    if not np.allclose(scale, -scale[::-1], rtol=0, atol=1e-6 * np.abs(scale).max()):
        raise ValueError("the sweep is not symmetric about zero")
    half = scale.size // 2
    upper = values[::-1][:half]
    lower = values[:half]
    return (upper - lower)[::-1]


def worst_deviation_pct(levels_vppd, gains, small_signal_gain, low_vppd, high_vppd) -> float:
    """Worst deviation (signed, %) of the large-signal gain from the small-signal one over input levels
    from low_vppd to high_vppd, linear between the swept levels and at both ends of the range."""
    levels = np.asarray(levels_vppd, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or levels.size < 2:
        raise ValueError("levels and gains must be 1-D arrays of one length, at least 2")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(gains)) or not np.isfinite(small_signal_gain):
        raise ValueError("levels or gains are not finite")
    if small_signal_gain == 0:
        raise ValueError("no small-signal gain")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must increase")
    if not 0 < low_vppd < high_vppd:
        raise ValueError(f"range {low_vppd!r} to {high_vppd!r} Vppd is not increasing from above zero")
    if levels[0] > low_vppd or levels[-1] < high_vppd:
        raise ValueError(f"the sweep covers {levels[0]:.3g} to {levels[-1]:.3g} Vppd, "
                         f"not the range {low_vppd:g} to {high_vppd:.3g} Vppd")
    deviation = 100 * (gains / small_signal_gain - 1)
    inside = (levels > low_vppd) & (levels < high_vppd)
    candidates = np.concatenate([np.interp([low_vppd, high_vppd], levels, deviation), deviation[inside]])
    return float(candidates[np.argmax(np.abs(candidates))])


def level_at(pad_levels, node_levels, pad_vppd: float) -> float:
    """The level at a node when the pad swings pad_vppd, interpolated over the symmetric sweep points."""
    pad = np.asarray(pad_levels, dtype=float)
    node = np.asarray(node_levels, dtype=float)
    if pad.ndim != 1 or pad.shape != node.shape or pad.size < 2 or np.any(np.diff(pad) <= 0):
        raise ValueError("pad levels must be 1-D and increasing, with one node level each")
    if not pad[0] <= pad_vppd <= pad[-1]:
        raise ValueError(f"the sweep takes the pad from {pad[0]:.3g} to {pad[-1]:.3g} Vppd, not to {pad_vppd:g}")
    return float(np.interp(pad_vppd, pad, node))


def stage_figures(slope_in, slope_out, levels_in, steps_out, pad_levels) -> dict:
    """Figures of one stage from its input and output steps: the small-signal slope from the slope pair,
    the worst deviation from LOW_VPPD to the larger of LONG_RUN_VPPD and its input's level at the pad's
    long-run swing, that level, and the largest input level of the sweep."""
    if slope_in == 0:
        raise ValueError("no input step in the slope pair")
    small = slope_out / slope_in
    levels = np.abs(np.asarray(levels_in, dtype=float))
    long_run = level_at(pad_levels, levels, PAD_LONG_RUN_VPPD)
    gains = np.asarray(steps_out, dtype=float) / np.asarray(levels_in, dtype=float)
    # A line that saturates at the top of the sweep stops raising the level, so the points past the
    # first one that does not rise are left out. The slope pair is the reference at the smallest level.
    falls = np.flatnonzero(np.diff(levels) <= 0)
    rising = np.arange(levels.size) <= (falls[0] if falls.size else levels.size)
    kept = rising & (levels > abs(slope_in))
    levels_all = np.concatenate([[abs(slope_in)], levels[kept]])
    gains_all = np.concatenate([[small], gains[kept]])
    worst = worst_deviation_pct(levels_all, gains_all, small, LOW_VPPD, max(LONG_RUN_VPPD, long_run))
    return {"large_signal_pct": worst, "long_run_vppd": long_run, "swept_vppd": float(levels.max()),
            "small_signal_gain": small}


def evaluate(slope_steps, sweep_steps, probes) -> dict:
    """Figures of every delay cell and tap from the symmetric steps of the slope pair and of the sweep,
    with columns in the order of NODES and then each tap's positive and negative fingers."""
    slope_steps = np.asarray(slope_steps, dtype=float)
    sweep_steps = np.asarray(sweep_steps, dtype=float)
    columns = {node: index for index, node in enumerate(NODES)}
    fingers = []
    first = len(NODES)
    for positive, negative in probes:
        middle = first + len(positive)
        fingers.append((slice(first, middle), slice(middle, middle + len(negative))))
        first = middle + len(negative)
    if len(fingers) != TAPS or any(side.start == side.stop for pair in fingers for side in pair):
        raise ValueError(f"expected probes on both devices of {TAPS} taps")
    for steps in (slope_steps, sweep_steps):
        if steps.ndim != 2 or steps.shape[1] != first or steps.shape[0] < 1:
            raise ValueError(f"expected {first} columns of steps, got shape {steps.shape}")

    def voltage(steps, node):
        return steps[:, columns[f"{node}p"]] - steps[:, columns[f"{node}n"]]

    def current(steps, tap):
        positive, negative = fingers[tap]
        return steps[:, positive].sum(axis=1) - steps[:, negative].sum(axis=1)

    pad = voltage(sweep_steps, "pad")
    lines = [voltage(sweep_steps, f"xana.x{k}") for k in range(TAPS)]
    slope_lines = [voltage(slope_steps, f"xana.x{k}")[0] for k in range(TAPS)]
    cells = [stage_figures(slope_lines[k - 1], slope_lines[k], lines[k - 1], lines[k], pad)
             for k in range(1, CELLS + 1)]
    taps = [stage_figures(slope_lines[k], current(slope_steps, k)[0], lines[k], current(sweep_steps, k), pad)
            for k in range(TAPS)]
    return {"cells": cells, "taps": taps}


def worst(values) -> float:
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def characterise(corner: spice.Corner, circuit: str, point: dict | None = None) -> dict:
    """Large-signal against small-signal gain of each delay cell and each tap's lower pair in the chain
    circuit (transmitter, channel, pads and analog path), from a DC sweep of the transmitter's EMF.

    For each cell the gain at level A is the change of its differential output over the change of its
    differential input between the sweep points that are symmetric about zero and A apart at its input;
    for a tap's lower pair the output is the pair's differential drain current and the input its gates'
    differential voltage. Each is compared with the slope at zero (EMF of +-10 mV). point, the
    circuit's operating point at zero, seeds the sweep.
    """
    netlist = spice.read_netlist(corner.netlist)
    probes = [lower_pair_probes(netlist, tap) for tap in range(TAPS)]
    flat = [probe for positive, negative in probes for probe in positive + negative]
    folder = spice.run(corner, "large_signal", sweep_deck(circuit, spice.nodesets(point or {}), flat))
    count = len(NODES) + len(flat)
    slope_scale, slope_values = read_sweep(folder / "slope.txt", count)
    sweep_scale, sweep_values = read_sweep(folder / "sweep.txt", count)
    try:
        # a finger that read its current backwards would cancel part of the pair's sum
        if np.any(slope_values[:, len(NODES):] <= 0):
            raise ValueError("a lower-pair finger carries no current from drain to source near zero")
        result = evaluate(symmetric_steps(slope_scale, slope_values), symmetric_steps(sweep_scale, sweep_values),
                          probes)
    except ValueError as error:
        raise spice.SimulationError(f"large_signal at {corner.name}: {error}") from error
    result["method"] = (f"DC sweep of the transmitter EMF to +-{SWEEP_EMF_V:g} V in {SWEEP_STEP_V:g} V steps "
                        f"gain between symmetric points against the slope at zero, from "
                        f"{LOW_VPPD:g} Vppd to the larger of {LONG_RUN_VPPD:g} Vppd and the level at "
                        f"{PAD_LONG_RUN_VPPD:g} Vppd on the pad")
    return result


def figures(result: dict) -> dict:
    """Datasheet figures by name."""
    named = {}
    for group, prefix, first in (("cells", "delay_cell", 1), ("taps", "tap", 0)):
        for index, stage in enumerate(result[group]):
            named[f"{prefix}{index + first}_large_signal_pct"] = stage["large_signal_pct"]
    named["delay_large_signal_pct"] = worst([stage["large_signal_pct"] for stage in result["cells"]])
    named["tap_large_signal_pct"] = worst([stage["large_signal_pct"] for stage in result["taps"]])
    for group, prefix, first in (("cells", "delay_cell", 1), ("taps", "tap", 0)):
        for index, stage in enumerate(result[group]):
            named[f"{prefix}{index + first}_long_run_vppd"] = stage["long_run_vppd"]
            named[f"{prefix}{index + first}_swept_vppd"] = stage["swept_vppd"]
    return named
