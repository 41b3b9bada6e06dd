"""Statistical eye and bathtub of the lane model at an estimated error rate."""

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, ndtri

from rxlane import model

NOISE_V = 1.5e-3
JITTER_S = 8e-12
BER = 1e-12
MEMORY_UI = 40
PHASE_STEP_S = 1e-12

# Every ISI cursor moves by at most half a grid step, so R is off by at most RESOLUTION_V / 2.
RESOLUTION_V = 0.1e-3
MAX_GRID_POINTS = 1 << 22

# Atoms closer than sigma / MERGE are merged at their centroid before the Gaussian step. It moves
# a height at 1e-12 by a few microvolts and leaves a tenth of the atoms to sum.
MERGE = 20

MAIN = model.PRE_CURSORS


# pulse and slope

def _pulse_and_slope(data: model.LaneData, taps: list[int], delay: int, times: np.ndarray):
    """p(t) and dp/dt from one synthesis, the slope by multiplying the spectrum by j 2 pi f."""
    spectrum = model._weights(data, taps) @ model._tap_spectra(data)[delay]
    derivative = 2j * np.pi * model._bins(data) * spectrum
    both = model._synthesise(data, np.stack([spectrum, derivative]), times)
    return both[0], both[1]


def _offsets(data: model.LaneData, memory_ui) -> np.ndarray:
    # the cursors of every phase within +-1 UI must fit inside one period of the synthesis
    limit = int(1 / (data.freq_step * data.ui)) - model.PRE_CURSORS - 3
    if isinstance(memory_ui, bool) or not isinstance(memory_ui, (int, np.integer)) or not 1 <= memory_ui <= limit:
        raise ValueError(f"memory_ui: expected a whole number of UI from 1 to {limit}, got {memory_ui!r}")
    return np.arange(-model.PRE_CURSORS, memory_ui + 1)


def cursors_and_slopes(data: model.LaneData, taps, delay, phase_s, memory_ui=MEMORY_UI):
    """(cursors_v, slopes_v_per_s): the pulse and its time derivative at phase_s + n UI, n = -4 .. memory_ui.

    Index 4 holds the main cursor, as in model.cursors.
    """
    data.validate()
    taps, delay, _ = model._check_codes(taps, delay, en_long=data.en_long)
    phase_s = model._check_phase(phase_s)
    times = phase_s + _offsets(data, memory_ui) * data.ui
    return _pulse_and_slope(data, taps, delay, times)


# margin distribution

def _check_assumptions(noise_v, jitter_s, ber) -> None:
    for name, value in (("noise_v", noise_v), ("jitter_s", jitter_s), ("ber", ber)):
        if isinstance(value, bool) or not np.isscalar(value) or not np.isfinite(value):
            raise ValueError(f"{name}: not a finite number ({value!r})")
    if noise_v < 0 or jitter_s < 0:
        raise ValueError(f"noise_v and jitter_s must not be negative, got {noise_v!r} and {jitter_s!r}")
    if not 0 < ber < 0.5:
        raise ValueError(f"ber: expected a tail probability inside (0, 0.5), got {ber!r}")


def _isi_distribution(isi: np.ndarray) -> tuple[np.ndarray, np.ndarray, float]:
    """Exact distribution of R = sum s_n c_n, s_n = +-1 equiprobable: (values_v, probabilities, grid step)."""
    step = RESOLUTION_V / max(1, np.count_nonzero(isi))
    shifts = np.round(np.abs(isi) / step).astype(np.int64)
    shifts = np.sort(shifts[shifts > 0])
    if 2 * shifts.sum() + 1 > MAX_GRID_POINTS:
        raise ValueError(f"ISI of {np.abs(isi).sum():g} V does not fit a {step:g} V grid")

    # two-point convolutions, smallest first to keep the arrays short
    probability = np.ones(1)
    for shift in shifts:
        spread = np.zeros(probability.size + 2 * shift)
        spread[:probability.size] = probability
        spread[2 * shift:] += probability
        probability = 0.5 * spread
    values = (np.arange(probability.size) - shifts.sum()) * step
    reached = probability > 0
    return values[reached], probability[reached], step


def _merge(values: np.ndarray, probability: np.ndarray, width: float):
    index = ((values - values[0]) / width).astype(np.int64)
    mass = np.bincount(index, probability)
    centre = np.bincount(index, probability * values)
    kept = mass > 0
    return centre[kept] / mass[kept], mass[kept]


class _Margin:
    """The worse conditional half-eye c0 - |c1 - h1| + R + N as a distribution."""

    def __init__(self, cursors, slopes, h1_v, noise_v, jitter_s):
        c = model._finite(cursors, "cursors", float)
        slopes = model._finite(slopes, "slopes", float)
        if c.ndim != 1 or c.size < MAIN + 2 or slopes.shape != c.shape:
            raise ValueError(f"cursors and slopes: expected two 1-D arrays of one length, at least {MAIN + 2}, "
                             f"got shapes {c.shape} and {slopes.shape}")
        h1_v = float(model._finite(h1_v, "h1_v", float))

        self.offset = c[MAIN] - abs(c[MAIN + 1] - h1_v)
        self.sigma = float(np.sqrt(noise_v ** 2 + jitter_s ** 2 * np.sum(slopes ** 2)))
        values, self.probability, step = _isi_distribution(np.delete(c, [MAIN, MAIN + 1]))
        self.values = self.offset + values
        if self.sigma > 0 and self.sigma / MERGE > step:
            self.values, self.probability = _merge(self.values, self.probability, self.sigma / MERGE)
        self.log_probability = np.log(self.probability)

    def log_below(self, x: float) -> float:
        """ln P(margin < x)."""
        if self.sigma == 0:
            below = self.probability[self.values < x].sum()
            return float(np.log(below)) if below > 0 else -np.inf
        terms = self.log_probability + log_ndtr((x - self.values) / self.sigma)
        top = terms.max()
        return float(top + np.log(np.exp(terms - top).sum()))

    def quantile(self, ber: float) -> float:
        """The x with P(margin < x) = ber."""
        if self.sigma == 0:
            # lowest value reached with more than ber
            return float(self.values[np.searchsorted(np.cumsum(self.probability), ber, side="right")])
        z = ndtri(ber)
        low = self.values[0] + self.sigma * (z - 1)
        high = self.values[-1] + self.sigma * (z + 1)
        target = np.log(ber)
        return brentq(lambda x: self.log_below(x) - target, low, high, xtol=1e-9)


def eye_height(cursors, slopes, h1_v, noise_v=NOISE_V, jitter_s=JITTER_S, ber=BER) -> float:
    """Conditional eye height against +-h1 at tail probability ber (V, negative when closed).

    The threshold takes c1 out, R sums every other cursor with a random sign, and N is Gaussian
    with noise_v plus random jitter through each cursor's slope.
    """
    _check_assumptions(noise_v, jitter_s, ber)
    return 2 * _Margin(cursors, slopes, h1_v, noise_v, jitter_s).quantile(ber)


# eye over phase

def _open_span(phases: np.ndarray, heights: np.ndarray, best: int) -> tuple[float, float]:
    """Phases where the height crosses zero on either side of the best one, inside the grid."""
    if heights[best] <= 0:
        return float(phases[best]), float(phases[best])
    closed = np.flatnonzero(heights <= 0)
    edges = []
    for outside, inside in ((closed[closed < best][-1:], +1), (closed[closed > best][:1], -1)):
        if outside.size == 0:
            edges.append(float(phases[0] if inside > 0 else phases[-1]))
            continue
        i, j = int(outside[0]), int(outside[0]) + inside
        edges.append(float(phases[i] + (phases[j] - phases[i]) * heights[i] / (heights[i] - heights[j])))
    return edges[0], edges[1]


def _phase_grid(data: model.LaneData) -> tuple[int, float]:
    """Transform length and phase step: the step nearest PHASE_STEP_S that divides the 1 / freq_step window."""
    points = int(round(1 / (data.freq_step * PHASE_STEP_S)))
    if points < 2 * data.freq_hz.size:
        raise ValueError(f"freq_hz: a grid up to {data.freq_hz[-1]:g} Hz is too high for a {PHASE_STEP_S:g} s step")
    return points, 1 / (points * data.freq_step)


def _cursors_over_phase(data: model.LaneData, taps: list[int], delay: int, phases: np.ndarray,
                        offsets: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Cursors and slopes (phases, offsets) at phases + n UI, phases on the grid of _phase_grid.

    One inverse FFT per cursor gives that cursor at every phase. It is the band-limited signal
    of _synthesise sampled on the transform's grid, at a small fraction of the cost of
    synthesising every instant.
    """
    points, _ = _phase_grid(data)
    spectrum = model._weights(data, taps) @ model._tap_spectra(data)[delay]
    freq = model._bins(data)
    both = np.stack([spectrum, 2j * np.pi * freq * spectrum])
    padded = np.zeros((2, points // 2 + 1), complex)
    cursors = np.empty((2, phases.size, offsets.size))
    for column, offset in enumerate(offsets):
        padded[:, :freq.size] = both * np.exp(2j * np.pi * freq * (phases[0] + offset * data.ui))
        wave = np.fft.irfft(padded, n=points) * points * data.freq_step
        cursors[:, :, column] = wave[:, :phases.size]
    return cursors[0], cursors[1]


def statistical_eye(data: model.LaneData, codes: dict, phase_s, noise_v=NOISE_V, jitter_s=JITTER_S, ber=BER,
                    memory_ui=MEMORY_UI) -> dict:
    """Eye height at phase_s, eye width, and the bathtub over phase_s +- 1 UI on a 1 ps grid.

    The width is the span around the best phase where the height stays positive, with the
    zero crossings interpolated between grid points. log10_ber is the chance that the margin
    falls below the centre threshold.
    """
    data.validate()
    taps, delay, h1 = model._unpack(codes, data)
    phase_s = model._check_phase(phase_s)
    _check_assumptions(noise_v, jitter_s, ber)
    offsets = _offsets(data, memory_ui)
    h1_v = h1 * data.threshold_step_v

    _, step = _phase_grid(data)
    steps = int(round(data.ui / step))
    phases = phase_s + np.arange(-steps, steps + 1) * step

    heights = np.empty(phases.size)
    log10_ber = np.empty(phases.size)
    for i, (pulse, slope) in enumerate(zip(*_cursors_over_phase(data, taps, delay, phases, offsets))):
        margin = _Margin(pulse, slope, h1_v, noise_v, jitter_s)
        heights[i] = 2 * margin.quantile(ber)
        log10_ber[i] = margin.log_below(0.0) / np.log(10)

    best = int(np.argmax(heights))
    left, right = _open_span(phases, heights, best)
    return {"corner": data.corner, "phase_s": phase_s, "height_v": float(heights[steps]),
            "width_ui": (right - left) / data.ui, "best_phase_s": float(phases[best]), "span_s": (left, right),
            "phases_s": phases, "heights_v": heights, "log10_ber": log10_ber,
            "noise_v": noise_v, "jitter_s": jitter_s, "ber": ber, "h1_v": h1_v}
