#!/usr/bin/env python3
"""Board trace models for the receive lane and the ladder netlists fitted to them."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls

HERE = Path(__file__).resolve().parent

# Trace construction
LENGTH_M = 0.12
EPS_EFF = 3.6
Z0_OHM = 50.0
DELAY_S = LENGTH_M * np.sqrt(EPS_EFF) / 299792458.0

# Conductor and dielectric loss are equal at 3 GHz, as for a narrow stripline in
# FR-4-class laminate, so at 1 GHz the skin term carries 63% of the loss in dB.
CROSSOVER_HZ = 3e9

# Skin effect sets in near 10 MHz, where the skin depth (21 um) is about half the
# thickness of 1 oz copper. This fixes the DC resistance against the skin term.
SKIN_ONSET_HZ = 10e6

# Djordjevic-Sarkar band of the dielectric. The upper corner sits at 30 GHz rather than
# the usual 1 THz because the loss tangent needed here (0.24 at 14 dB, 0.30 at 18 dB) would otherwise
# push the optical permittivity below 1.
DIELECTRIC_BAND_HZ = (1e4, 3e10)

CHANNELS = {"channel_6db": 6.0, "channel_14db": 14.0, "channel_18db": 18.0}

# Ladder shape
SECTIONS = 8
BRANCH_POLES_HZ = np.geomspace(3e6, 10e9, 6)
MIN_SECTION_DELAY_S = 5e-12
FIT_FREQ_HZ = np.concatenate([np.geomspace(1e5, 9e6, 12), np.arange(1, 1001) * 10e6])


class FitError(RuntimeError):
    pass


@dataclass
class TraceLoss:
    skin_ohm: float
    dc_ohm: float
    loss_tangent: float
    dielectric_slope: float


def _loss(scale: float) -> TraceLoss:
    """Loss terms for a total loss of about `scale` nepers at 1 GHz."""
    ratio = np.sqrt(CROSSOVER_HZ / 1e9)
    conductor_np = scale * ratio / (1 + ratio)
    dielectric_np = scale / (1 + ratio)
    skin_ohm = 2 * Z0_OHM * conductor_np
    loss_tangent = dielectric_np / (np.pi * 1e9 * DELAY_S)
    slope = loss_tangent * EPS_EFF * np.log(10) / (np.pi / 2)
    return TraceLoss(skin_ohm, skin_ohm * np.sqrt(SKIN_ONSET_HZ / 1e9), loss_tangent, slope)


def _series_shunt(freq_hz: np.ndarray, loss: TraceLoss) -> tuple[np.ndarray, np.ndarray]:
    """Series impedance and shunt admittance of the whole trace."""
    f = np.asarray(freq_hz, dtype=float)
    if np.any(f <= 0):
        raise ValueError("trace model needs frequencies above zero")
    omega = 2 * np.pi * f
    low, high = DIELECTRIC_BAND_HZ

    def debye(x):
        return loss.dielectric_slope * np.log10((high + 1j * x) / (low + 1j * x))

    eps = EPS_EFF - debye(1e9).real + debye(f)

    # The skin term's own reactance counts toward the 50 ohm at 1 GHz
    inductance = Z0_OHM * DELAY_S - loss.skin_ohm / (2 * np.pi * 1e9)
    capacitance = DELAY_S / Z0_OHM
    series = loss.dc_ohm + loss.skin_ohm * (1 + 1j) * np.sqrt(f / 1e9) + 1j * omega * inductance
    shunt = 1j * omega * capacitance * eps / EPS_EFF
    return series, shunt


def _trace_for_scale(freq_hz: np.ndarray, scale: float) -> skrf.Network:
    series, shunt = _series_shunt(freq_hz, _loss(scale))
    frequency = skrf.Frequency.from_f(np.asarray(freq_hz, dtype=float), unit="hz")
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=Z0_OHM, z0=np.sqrt(series / shunt),
                                      gamma=np.sqrt(series * shunt) / LENGTH_M)
    return media.line(LENGTH_M, "m")


def loss_scale(loss_db: float) -> float:
    def error(scale):
        s21 = _trace_for_scale(np.array([1e9]), scale).s[0, 1, 0]
        return 20 * np.log10(abs(s21)) + loss_db

    return brentq(error, 0.01, 10.0, xtol=1e-12)


def trace(freq_hz: np.ndarray, loss_db: float) -> skrf.Network:
    """The target trace, scaled to loss_db at 1 GHz, as a 50 ohm two-port."""
    if not 3.0 <= loss_db <= 30.0:
        raise ValueError(f"trace loss {loss_db} dB at 1 GHz is outside the modelled 3 to 30 dB")
    return _trace_for_scale(freq_hz, loss_scale(loss_db))


@dataclass
class Ladder:
    """Constant-resistance RLGC sections followed by a lossless 50 ohm delay line.

    The shunt network of each section is the dual of its series network about 50 ohm,
    so every section stays close to matched and only the loss needs fitting. The DC
    resistance sits in the series branch alone to keep the pads' DC common mode.
    """
    sections: int
    dc_ohm: float
    section_delay_s: float
    amplitudes: np.ndarray
    poles_hz: np.ndarray
    line_delay_s: float

    def series_shunt(self, freq_hz):
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        poles = 2 * np.pi * self.poles_hz
        branches = s * self.section_delay_s + sum(a * s / (s + p) for a, p in zip(self.amplitudes, poles))
        return self.dc_ohm + Z0_OHM * branches, branches / Z0_OHM

    def abcd(self, freq_hz):
        f = np.asarray(freq_hz, dtype=float)
        series, shunt = self.series_shunt(f)
        section = np.empty((len(f), 2, 2), complex)
        section[:, 0, 0] = 1 + series * shunt
        section[:, 0, 1] = series
        section[:, 1, 0] = shunt
        section[:, 1, 1] = 1
        theta = 2 * np.pi * f * self.line_delay_s
        line = np.empty_like(section)
        line[:, 0, 0] = line[:, 1, 1] = np.cos(theta)
        line[:, 0, 1] = 1j * Z0_OHM * np.sin(theta)
        line[:, 1, 0] = 1j * np.sin(theta) / Z0_OHM
        return np.linalg.matrix_power(section, self.sections) @ line

    def network(self, freq_hz) -> skrf.Network:
        frequency = skrf.Frequency.from_f(np.asarray(freq_hz, dtype=float), unit="hz")
        return skrf.Network(frequency=frequency, s=skrf.network.a2s(self.abcd(freq_hz), Z0_OHM), z0=Z0_OHM)

    def elements(self):
        """Series and shunt element values of one section."""
        poles = 2 * np.pi * self.poles_hz
        skin = [(Z0_OHM * a, Z0_OHM * a / p) for a, p in zip(self.amplitudes, poles)]
        dielectric = [(Z0_OHM / a, a / (Z0_OHM * p)) for a, p in zip(self.amplitudes, poles)]
        return {"l": Z0_OHM * self.section_delay_s, "r0": self.dc_ohm, "skin": skin,
                "c": self.section_delay_s / Z0_OHM, "dielectric": dielectric}


def fit_ladder(loss_db: float, sections: int = SECTIONS) -> Ladder:
    target = trace(FIT_FREQ_HZ, loss_db).s[:, 1, 0]

    # NRZ at 2 Gb/s carries the spectrum of one 500 ps bit, so weight the error by it
    weight = np.abs(np.sinc(FIT_FREQ_HZ * 500e-12)) + 0.05

    dc_ohm = _loss(loss_scale(loss_db)).dc_ohm / sections
    count = len(BRANCH_POLES_HZ)

    def ladder(x):
        return Ladder(sections, dc_ohm, np.exp(x[0]), np.exp(x[1:1 + count]), BRANCH_POLES_HZ, x[-1] * 1e-9)

    # Hold the loss at 1 GHz, the figure that the channel is specified by
    at_1ghz = list(FIT_FREQ_HZ).index(1e9)

    def residual(x):
        fitted = ladder(x).network(FIT_FREQ_HZ).s[:, 1, 0]
        error = (fitted - target) * weight
        pin = 0.1 * (20 * np.log10(abs(fitted[at_1ghz])) + loss_db)
        return np.concatenate([error.real, error.imag, [pin]])

    # Start from the line's propagation with most of its high-frequency delay removed
    s = 2j * np.pi * FIT_FREQ_HZ
    series, shunt = _series_shunt(FIT_FREQ_HZ, _loss(loss_scale(loss_db)))
    group_delay = -np.gradient(np.unwrap(np.angle(target)), 2 * np.pi * FIT_FREQ_HZ)
    line_delay = 0.85 * group_delay[-1]
    per_section = 2 * np.sinh((np.sqrt(series * shunt) - s * line_delay) / (2 * sections))
    basis = np.column_stack([s] + [s / (s + 2 * np.pi * p) for p in BRANCH_POLES_HZ])
    start, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([per_section.real, per_section.imag]))
    x0 = np.concatenate([[np.log(max(start[0], 1.01 * MIN_SECTION_DELAY_S))],
                         np.log(np.maximum(start[1:], 1e-6)), [line_delay * 1e9]])
    lower = np.r_[np.log(MIN_SECTION_DELAY_S), np.full(count, -np.inf), 0.0]
    upper = np.r_[np.log(100e-12), np.full(count, np.log(20.0)), DELAY_S * 1e9]
    x0 = np.clip(x0, lower + 1e-9, upper - 1e-9)
    solution = least_squares(residual, x0, bounds=(lower, upper), max_nfev=2000)
    if not solution.success:
        raise FitError(f"ladder fit for {loss_db} dB did not converge: {solution.message}")

    # Drop branches that the fit left empty rather than netlist milliohm resistors
    fitted = ladder(solution.x)
    keep = fitted.amplitudes > 1e-4
    fitted.amplitudes, fitted.poles_hz = fitted.amplitudes[keep], fitted.poles_hz[keep]
    return fitted


def pulse_response(s21: np.ndarray, df: float, width_s: float = 500e-12, edge_s: float = 60e-12,
                   start_s: float = 100e-12) -> tuple[np.ndarray, np.ndarray]:
    """Load voltage for a 1 V trapezoidal EMF pulse through a 50 ohm source and load.

    s21 holds the two-port's S21 on the grid 0, df, 2 df, ... up to the Nyquist point. The
    pulse starts to rise at start_s, and width_s is its width at half height.
    """
    s21 = np.asarray(s21)
    if s21.ndim != 1 or len(s21) < 16 or not np.all(np.isfinite(s21)):
        raise ValueError("S21 must be a finite vector of at least 16 points")
    if df <= 0 or edge_s <= 0 or width_s <= edge_s or start_s < 0:
        raise ValueError("pulse needs a positive grid step and an edge shorter than its width")
    points = 2 * (len(s21) - 1)
    dt = 1 / (points * df)
    freq = np.arange(len(s21)) * df

    # Trapezoid: a rectangle of the half-height width smoothed by a box of one edge
    centre = start_s + edge_s / 2 + width_s / 2
    emf = width_s * np.sinc(freq * width_s) * np.sinc(freq * edge_s) * np.exp(-2j * np.pi * freq * centre)
    return np.arange(points) * dt, np.fft.irfft(emf * s21, points) / dt / 2


def pulse_mismatch(time_s: np.ndarray, got: np.ndarray, wanted: np.ndarray) -> tuple[float, float]:
    """Worst deviation of got from wanted, relative to wanted's peak, and the shift of got's peak."""
    time_s, got, wanted = (np.asarray(x, dtype=float) for x in (time_s, got, wanted))
    if not (time_s.shape == got.shape == wanted.shape) or time_s.ndim != 1 or len(time_s) < 2:
        raise ValueError("pulses must be vectors of the same length")
    if not (np.all(np.isfinite(got)) and np.all(np.isfinite(wanted)) and np.all(np.diff(time_s) > 0)):
        raise ValueError("pulses must be finite on a rising time axis")
    peak = wanted.max()
    if peak <= 0:
        raise ValueError("reference pulse has no positive peak")
    return float(np.max(np.abs(got - wanted)) / peak), float(time_s[np.argmax(got)] - time_s[np.argmax(wanted)])


def netlist(ladder: Ladder, name: str, loss_db: float) -> str:
    values = ladder.elements()
    lines = ["* Generated by channel/fit_channel.py. Do not edit by hand.",
             f"* {LENGTH_M * 100:.0f} cm board trace, {loss_db:.0f} dB at 1 GHz, 50 ohm per side, sides uncoupled.",
             f"* {ladder.sections} constant-resistance sections, then a lossless line for the bulk delay.",
             f".subckt {name} inp inn outp outn"]
    for side in ("p", "n"):
        lines.append(f"* {side} side")
        node = f"in{side}"
        for k in range(1, ladder.sections + 1):
            prefix = f"{side}{k}"
            lines.append(f"L{prefix} {node} {prefix}_a {values['l']:.6e}")
            lines.append(f"R{prefix} {prefix}_a {prefix}_s0 {values['r0']:.6e}")
            for j, (resistance, inductance) in enumerate(values["skin"], start=1):
                lines.append(f"R{prefix}s{j} {prefix}_s{j - 1} {prefix}_s{j} {resistance:.6e}")
                lines.append(f"L{prefix}s{j} {prefix}_s{j - 1} {prefix}_s{j} {inductance:.6e}")
            node = f"{prefix}_s{len(values['skin'])}"
            lines.append(f"C{prefix} {node} 0 {values['c']:.6e}")
            for j, (resistance, capacitance) in enumerate(values["dielectric"], start=1):
                lines.append(f"R{prefix}d{j} {node} {prefix}_d{j} {resistance:.6e}")
                lines.append(f"C{prefix}d{j} {prefix}_d{j} 0 {capacitance:.6e}")
        lines.append(f"T{side} {node} 0 out{side} 0 z0={Z0_OHM:g} td={ladder.line_delay_s:.6e} rel=10")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def check(ladder: Ladder, loss_db: float) -> dict:
    """Compares the ladder's S21 and pulse response with the target trace."""
    df = 10e6
    grid = np.arange(4097) * df
    grid[0] = 1e3
    time, wanted = pulse_response(trace(grid, loss_db).s[:, 1, 0], df)
    _, got = pulse_response(ladder.network(grid).s[:, 1, 0], df)
    error, shift = pulse_mismatch(time, got, wanted)
    at_1ghz = 20 * np.log10(abs(ladder.network(np.array([1e9])).s[0, 1, 0]))
    return {"loss_db_1ghz": -at_1ghz, "pulse_error": error, "pulse_peak": wanted.max(), "peak_shift_s": shift}


def plot(path: Path, ladders: dict[str, Ladder]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.arange(1, 1001) * 10e6
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (name, ladder), color in zip(ladders.items(), ("tab:blue", "tab:red")):
        loss_db = CHANNELS[name]
        axes.plot(freq / 1e9, trace(freq, loss_db).s_db[:, 1, 0], color=color, lw=2.5, alpha=0.45,
                  label=f"{name} target")
        axes.plot(freq / 1e9, ladder.network(freq).s_db[:, 1, 0], color=color, lw=1, ls="--",
                  label=f"{name} ladder")
    axes.set_xlim(0, 10)
    axes.set_ylim(-100, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Board channel |S21|, target trace and fitted ladder")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the netlists")
    parser.add_argument("--plot", type=Path, help="write the loss plot to this PNG file")
    args = parser.parse_args(argv)

    ladders = {}
    for name, loss_db in CHANNELS.items():
        ladder = fit_ladder(loss_db)
        quality = check(ladder, loss_db)
        print(f"{name}: {quality['loss_db_1ghz']:.3f} dB at 1 GHz, pulse peak {quality['pulse_peak']:.4f} V, "
              f"worst pulse error {100 * quality['pulse_error']:.2f}% of peak, "
              f"peak shift {quality['peak_shift_s'] * 1e12:.0f} ps, line delay {ladder.line_delay_s * 1e12:.1f} ps")
        if abs(quality["loss_db_1ghz"] - loss_db) > 0.1 or quality["pulse_error"] > 0.01:
            raise FitError(f"{name}: ladder misses its target")
        ladders[name] = ladder
        (args.out / f"{name}.spice").write_text(netlist(ladder, name, loss_db))

    if args.plot:
        plot(args.plot, ladders)
    return 0


if __name__ == "__main__":
    sys.exit(main())
