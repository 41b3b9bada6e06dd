"""Small PNG plots of the lane runs."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 500e-12


def tia_eye(wave: dict, codes: dict, bits: np.ndarray, path: Path, corner: str, *,
            tx_start: float = 2e-9, lead_in: int = 16, compared: int = 127, step_v: float = 1e-3) -> None:
    """TIA output folded over two UI around the sampling instants of the compared bits."""
    time, tia = wave["time"], wave["tia"]
    fig, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for n in range(lead_in, lead_in + compared):
        centre = tx_start + n * UI + codes["phase_s"]
        window = (time >= centre - UI) & (time <= centre + UI)
        colour = "tab:blue" if bits[n] else "tab:red"
        axis.plot((time[window] - centre) * 1e12, tia[window] * 1e3, color=colour, linewidth=0.4, alpha=0.5)
    h1 = codes["h1"] * step_v * 1e3
    for level in (h1, -h1):
        axis.axhline(level, color="black", linewidth=0.8, linestyle="--")
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("TIA output (mV differential)")
    axis.set_title(f"TIA output eye, transistor lane at {corner} ({compared} PRBS7 bits, +-h1 dashed)")
    save(fig, path)


def save(fig, path: Path) -> None:
    """Writes a figure as a small PNG and closes it."""
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    small_png(path)


def small_png(path: Path, colours: int = 64) -> None:
    """Rewrites a plot with a small palette, which keeps a committed PNG small."""
    from PIL import Image

    with Image.open(path) as image:
        reduced = image.convert("RGB").quantize(colours)
    reduced.save(path, optimize=True)


def training_trace(runs: list, path: Path, corner: str) -> None:
    """Score against code for each register in the firmware's search order, one panel a pass and
    the passes of each firmware run in turn.

    A score below zero (no error-free scan step, minus the least error count) is drawn at the
    floor as a cross, so that the widths of the open candidates stay readable.
    """
    passes = []
    for run, trace in enumerate(runs, 1):
        for register, code, score in trace:
            if not passes or passes[-1][:2] != (run, register):
                passes.append((run, register, []))
            passes[-1][2].append((code, score))
    if not passes:
        raise ValueError("the training trace is empty")
    columns = 4
    rows = -(-len(passes) // columns)
    fig, axes = plt.subplots(rows, columns, figsize=(8.0, 1.8 * rows), dpi=100, squeeze=False)
    for axis, (run, register, points) in zip(axes.flat, passes):
        codes, scores = (np.array(values) for values in zip(*sorted(points)))
        floor = -0.1 * max(scores.max(), 10)
        axis.plot(codes, np.maximum(scores, floor), linewidth=0.8, color="tab:blue")
        open_eye = scores >= 0
        axis.plot(codes[open_eye], scores[open_eye], ".", markersize=3, color="tab:blue")
        axis.plot(codes[~open_eye], np.full((~open_eye).sum(), floor), "x", markersize=3, color="tab:red")
        axis.set_title(f"{register}, run {run}", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in list(axes.flat)[len(passes):]:
        axis.set_visible(False)
    fig.suptitle(f"Training on the model at {corner}: error-free SCAN steps against code "
                 f"(crosses: no error-free step)", fontsize=9)
    save(fig, path)


def bathtub_png(result: dict, path: Path, corner: str, floor: float = -20.0) -> None:
    """log10 BER at the centre threshold against the sampling phase, from the statistical eye."""
    offset_ps = (result["phases_s"] - result["phase_s"]) * 1e12
    left, right = ((edge - result["phase_s"]) * 1e12 for edge in result["span_s"])
    target = np.log10(result["ber"])
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.plot(offset_ps, np.maximum(result["log10_ber"], floor - 1), color="tab:blue", linewidth=1.2)
    axis.axhline(target, color="black", linewidth=0.8, linestyle="--")
    axis.axvline(0, color="grey", linewidth=0.6)
    axis.annotate("", xy=(left, target), xytext=(right, target),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 1.2})
    axis.text((left + right) / 2, target + 0.6, f"width {result['width_ui']:.3f} UI", color="tab:red",
              ha="center", va="bottom", fontsize=8)
    axis.set_ylim(floor, 0.5)
    axis.set_xlabel("phase offset from the sampling phase (ps)")
    axis.set_ylabel("log10 BER")
    axis.set_title(f"Bathtub at {corner}, model estimate ({result['noise_v'] * 1e3:g} mV rms noise, "
                   f"{result['jitter_s'] * 1e12:g} ps rms jitter)", fontsize=9)
    save(fig, path)
