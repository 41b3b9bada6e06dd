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
