"""TIA output noise of the analog path in place, and the model's eye with that noise."""

import re

import numpy as np

from rxlane import model, spice, stateye

F_LOW_HZ = 1e6
F_HIGH_HZ = 10e9
POINTS_PER_DECADE = 20
# ngspice's onoise_total must agree with our own integration of the spectrum
TOTAL_TOLERANCE = 0.02


def noise_deck(circuit: str, nodesets: str = "") -> str:
    """.noise of the differential TIA output, referred to the transmitter's positive EMF.

    KLU breaks .noise in this ngspice, so the deck asks for the Sparse solver.
    """
    return (circuit + nodesets + "\n.options sparse\n.control\n"
            f"noise v(tiap,tian) vtxp dec {POINTS_PER_DECADE} {F_LOW_HZ:g} {F_HIGH_HZ:g}\n"
            "setplot noise1\nwrdata noise.txt onoise_spectrum\n"
            "setplot noise2\nprint onoise_total\n.endc\n")


def integrated_rms(freq_hz, density) -> float:
    """rms of a noise density (unit/sqrt(Hz)) over its frequency points, each interval integrated as a
    power law between its ends, which is exact for white and 1/f noise and for the slopes of poles."""
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be 1-D arrays of one length, at least 2")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise ValueError("frequency or density not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("a noise density is never negative")
    power = density ** 2
    low, high = freq[:-1], freq[1:]
    first, second = power[:-1], power[1:]
    total = 0.0
    for f1, f2, p1, p2 in zip(low, high, first, second):
        if p1 == 0 or p2 == 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def characterise(corner: spice.Corner, circuit: str, point: dict | None = None) -> dict:
    """Differential TIA output noise (V rms) from 1 MHz to 10 GHz, integrated from onoise_spectrum.

    The circuit must hold the analog path's outputs tiap and tian and the transmitter source vtxp;
    point, its operating point, seeds the noise run's own.
    """
    # ngspice takes an unknown node of the output as ground and says nothing
    for node in ("tiap", "tian"):
        if not re.search(rf"^[a-z]\S*\s.*\b{node}\b", circuit, re.IGNORECASE | re.MULTILINE):
            raise ValueError(f"the circuit has no node {node}")
    folder = spice.run(corner, "tia_noise", noise_deck(circuit, spice.nodesets(point or {})))
    log = (folder / "ngspice.log").read_text()
    if not re.search(r"Using SPARSE", log) or re.search(r"Using KLU", log):
        raise spice.SimulationError(f"tia_noise at {corner.name}: the noise run did not use the Sparse solver")
    table = spice.read_table(folder / "noise.txt", 2)
    freq, density = table[:, 0], table[:, 1]
    decades = np.log10(F_HIGH_HZ / F_LOW_HZ)
    if (freq.size != round(decades * POINTS_PER_DECADE) + 1 or not np.isclose(freq[0], F_LOW_HZ, rtol=1e-6)
            or not np.isclose(freq[-1], F_HIGH_HZ, rtol=1e-6)):
        raise spice.SimulationError(f"tia_noise at {corner.name}: unexpected frequency grid")
    try:
        rms = integrated_rms(freq, density)
    except ValueError as error:
        raise spice.SimulationError(f"tia_noise at {corner.name}: {error}") from error
    total = spice.measures(folder, ["onoise_total"])["onoise_total"]
    if not abs(rms / total - 1) <= TOTAL_TOLERANCE:
        raise spice.SimulationError(f"tia_noise at {corner.name}: integrated {rms:.4g} V rms against "
                                    f"ngspice's onoise_total of {total:.4g} V")
    return {"tia_noise_v": rms, "onoise_total_v": total, "freq_hz": freq, "density": density,
            "method": (f".noise of v(tiap,tian) from vtxp, {POINTS_PER_DECADE} points a decade from "
                       f"{F_LOW_HZ / 1e6:g} MHz to {F_HIGH_HZ / 1e9:g} GHz, Sparse solver, onoise_spectrum "
                       f"integrated as power laws between points")}


def model_eye_v(data: model.LaneData, codes: dict, noise_v: float) -> float:
    """The model's statistical eye height at the codes and their phase, with noise_v (V rms) in place of
    the specification's noise and the jitter and error rate kept; at the specification's noise it is the
    height that stateye.statistical_eye gives at that phase."""
    if "phase_s" not in codes:
        raise ValueError("codes: no phase_s")
    taps, delay, h1 = model._unpack(codes, data)
    cursors, slopes = stateye.cursors_and_slopes(data, taps, delay, codes["phase_s"])
    return stateye.eye_height(cursors, slopes, h1 * data.threshold_step_v, noise_v=noise_v)
