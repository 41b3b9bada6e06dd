"""The delay line at its operating level: how late each tap input arrives against its own AC, at every code.

    python3 -m rxlane.line_lag CORNER [CHANNEL]     a designer's corner (models of the locked corner, cells
                                                   from circuits/), the 14 dB channel unless named

At the long codes that training picks the cells run at their lowest current and slew on the line's
transitions, so a wave at x1 to x4 arrives later than the same wave composed from the line's AC (the
record of the model-agreement attempts).

Fixture: the bench's transmitter, board channel and pads, rx_term, bias_gen and the four delay cells as the
analog path holds them, each tap input with its wire and a capacitor for its Gilbert lower pair. One ngspice
run steps through the delay codes; at each it takes the AC from the transmitter's EMF to x0..x4 at the
balanced point and a transient of BITS at the transmitter's full swing, with the lane transient's solver
settings. The lag of a node is the delay that best fits its transient to the wave composed from its own AC
over the bits after the lead-in, with a free gain.
"""

import sys

import numpy as np

from rxlane import bench, measure, spice

TAPS = 5
CODES = range(32)
FREQ_HZ = bench.FREQ
UI_S = bench.UI
TX_START_S = bench.TX_START
TX_SWING_V = bench.TX_SWING
TX_EDGE_S = bench.TX_EDGE
LEAD_IN = 16
FITTED_BITS = 32
# the lane's own first bits: its lead-in (the end of the PRBS7 sequence) and the sequence's start, which
# holds runs of one to seven
BITS = np.concatenate([measure.prbs7(127)[-LEAD_IN:], measure.prbs7(127)[:FITTED_BITS]])
# Each lower pair's gate at tt, schematic (the summer's design note, input capacitance: 306 fF at slow,
# 333 fF at fast), beside the 12 fF of wire that the analog path puts on every tap input.
TAP_INPUT_FF = 318
WIRE_FF = 12
# The lane transient's settings (benches/lane.sp), so the lag holds what the lane's solver gives.
OPTIONS = "klu"
MAX_STEP_S = 40e-12
FIT_STEP_S = 2e-12
SHIFTS_PS = np.arange(-40, 161, 1)
MEMORY_UI = 38


def deck(vdd: float, channel: str, en_long: int, codes) -> str:
    if en_long not in (0, 1):
        raise ValueError(f"en_long {en_long!r} is neither 0 nor 1")
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code > 31 for code in codes):
        raise ValueError(f"delay codes must lie in 0 to 31, got {codes}")
    stop = TX_START_S + len(BITS) * UI_S + 1e-9
    nodes = " ".join(f"v(x{k}p)-v(x{k}n)" for k in range(TAPS))
    steps = []
    for code in codes:
        alters = "".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}\n" for bit in range(5))
        steps.append(f"{alters}ac lin {FREQ_HZ.size} {FREQ_HZ[0]:g} {FREQ_HZ[-1]:g}\nwrdata ac_{code}.txt {nodes}\n"
                     f"tran 2p {stop:.4e} 0 {MAX_STEP_S:g}\nwrdata tran_{code}.txt {nodes}\n")
    loads = "".join(f"xwire{k}{side} x{k}{side} 0 cparasitic c={WIRE_FF}f\n"
                    f"xtap{k}{side} x{k}{side} 0 cparasitic c={TAP_INPUT_FF}f\n" for k in range(TAPS) for side in "pn")
    unused = ["ib_sum"] + [f"ib_tap{k}" for k in range(5)] + [f"ib_thr{k}" for k in range(4)]
    diodes = "".join(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p "
                     f"ps=21.36u pd=10.76u\n" for name in unused)
    first = codes[0]
    bits = "".join(f"vd{bit} d{bit}s 0 {vdd if first >> bit & 1 else 0}\nrd{bit} d{bit}s d{bit} 1k\n"
                   for bit in range(5))
    emf = (f"vtxp txsp 0 pwl({bench.transmitter_pwl(BITS, +1)}) ac 0.5\n"
           f"vtxn txsn 0 pwl({bench.transmitter_pwl(BITS, -1)}) ac 0.5 180")
    return f"""
vvdd vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 1meg
ven enl_s 0 {vdd * en_long}
ren enl_s enl 1k
{bits}
* transmitter (the lane's bits, resting at the common mode, and a 1 V differential EMF for the AC),
* channel and pads as the lane bench has them
{bench.front_end(channel, emf)}
* termination, bias and the delay line as rx_analog holds them
xterm padp padn x0p x0n vdd 0 rx_term
xbias iref d4 d3 d2 d1 d0 ib_dly0 ib_dly1 ib_dly2 ib_dly3 ib_sum ib_tap0 ib_tap1 ib_tap2 ib_tap3 ib_tap4
+ ib_thr0 ib_thr1 ib_thr2 ib_thr3 itune0 itune1 itune2 itune3 vdd 0 bias_gen
xdly1 x0p x0n x1p x1n vdd ib_dly0 itune0 vdd 0 delay_cell
xdly2 x1p x1n x2p x2n vdd ib_dly1 itune1 vdd 0 delay_cell
xdly3 x2p x2n x3p x3n enl ib_dly2 itune2 vdd 0 delay_cell
xdly4 x3p x3n x4p x4n enl ib_dly3 itune3 vdd 0 delay_cell
xdummy4p x4p 0 cap_cmim w=8.9e-6 l=8.9e-6
xdummy4n x4n 0 cap_cmim w=8.9e-6 l=8.9e-6

* tap inputs: wire and Gilbert lower pair
{loads}
* bias outputs of the summer, taps and thresholds into diode loads
{diodes}
.options {OPTIONS}
.control
{''.join(steps)}.endc
"""


def with_dc(transfer: np.ndarray) -> np.ndarray:
    """Bins from DC: the DC point as the magnitude extrapolated from the two lowest points (a + b f^2),
    with the lowest point's sign, as the model takes it; the top point is dropped."""
    transfer = np.asarray(transfer, complex)
    dc = (4 * abs(transfer[0]) - abs(transfer[1])) / 3 * np.sign(transfer[0].real)
    return np.concatenate([[dc], transfer[:-1]])


def composed_wave(freq_hz: np.ndarray, transfer: np.ndarray, bits: np.ndarray, times_s: np.ndarray) -> np.ndarray:
    """The wave that a transfer from the transmitter's EMF gives for the bits, at times_s.

    Each bit is a box of one UI with linear edges of TX_EDGE_S centred on its boundaries, at +-swing / 2
    for a one or a zero, and the line rests at the mean of balanced data before the first bit, as the
    bench transmitter does. The pulse is kept for
    MEMORY_UI, inside the 1 / step window of the grid.
    """
    freq_hz = np.asarray(freq_hz, float)
    step = freq_hz[1] - freq_hz[0]
    if 1 / step < (MEMORY_UI + 8) * UI_S:
        raise ValueError(f"a {step:g} Hz grid is too coarse for {MEMORY_UI} UI of memory")
    bins = np.arange(freq_hz.size) * step
    sent = (TX_SWING_V / 2 * UI_S * np.sinc(bins * UI_S) * np.sinc(bins * TX_EDGE_S)
            * np.exp(-1j * np.pi * bins * UI_S))
    spectrum = with_dc(transfer) * sent
    # the pulse on a 1 ps grid over its memory: p(t) = df (P0 + 2 Re sum_m P_m exp(j 2 pi m df t))
    tau = np.arange(-4 * UI_S, MEMORY_UI * UI_S, 1e-12)
    pulse = step * (spectrum[0].real + 2 * np.real(spectrum[1:] @ np.exp(2j * np.pi * np.outer(bins[1:], tau))))

    times_s = np.asarray(times_s, float)
    symbols = 2 * np.asarray(bits, float) - 1
    wave = np.zeros(times_s.size)
    for n, level in enumerate(symbols):
        wave += level * np.interp(times_s - TX_START_S - n * UI_S, tau, pulse, left=0.0, right=0.0)
    return wave


def best_lag(time_s, measured, composed, shifts_ps=SHIFTS_PS) -> tuple[float, float, float]:
    """(lag s, gain, rms residual over rms composed): the delay of measured against composed, each less
    its mean, with the gain that fits best at each delay; the lag is refined by a parabola through the
    best three delays."""
    time_s, measured, composed = (np.asarray(array, float) for array in (time_s, measured, composed))
    if time_s.ndim != 1 or measured.shape != time_s.shape or composed.shape != time_s.shape or time_s.size < 16:
        raise ValueError("time, measured and composed must be 1-D arrays of one length, at least 16 points")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(composed))) or np.any(np.diff(time_s) <= 0):
        raise ValueError("waves not finite or time not increasing")
    shifts = np.asarray(shifts_ps, float) * 1e-12
    inside = (time_s >= time_s[0] + max(0.0, -shifts.min())) & (time_s <= time_s[-1] - max(0.0, shifts.max()))
    if np.count_nonzero(inside) < 16:
        raise ValueError("the shifts leave fewer than 16 points to fit")
    target = composed[inside] - composed[inside].mean()
    if not np.any(target):
        raise ValueError("the composed wave is flat")
    errors, gains = [], []
    for shift in shifts:
        moved = np.interp(time_s[inside] + shift, time_s, measured)
        moved = moved - moved.mean()
        gain = float(moved @ target / (target @ target))
        gains.append(gain)
        errors.append(float(np.sum((moved - gain * target) ** 2)))
    errors = np.array(errors)
    best = int(np.argmin(errors))
    if best in (0, len(shifts) - 1):
        raise ValueError(f"the best lag lies at the end of the searched range ({shifts[best] * 1e12:.0f} ps)")
    left, centre, right = errors[best - 1: best + 2]
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature > 0 else 0.0
    lag = shifts[best] + offset * (shifts[1] - shifts[0])
    residual = float(np.sqrt(errors[best] / (target @ target)))
    return float(lag), gains[best], residual


def characterise(corner: spice.Corner, channel: str = "channel_14db", en_long: int = 1, codes=CODES) -> dict:
    """lag_s (32, 5): how late each tap input arrives at the full transmitter swing against its own AC.

    With en_long 0 cells 3 and 4 hold their outputs, x3 and x4 carry no signal and their taps are held at
    zero, so their lag is 0 by definition. A code not run holds NaN, which the model refuses."""
    codes = [int(code) for code in codes]
    folder = spice.run(corner, "line_lag", deck(corner.vdd, channel, en_long, codes))
    grid = np.arange(TX_START_S + LEAD_IN * UI_S, TX_START_S + len(BITS) * UI_S, FIT_STEP_S)
    live = TAPS if en_long else 3
    lag = np.full((32, TAPS), np.nan)
    gain = np.full((32, TAPS), np.nan)
    residual = np.full((32, TAPS), np.nan)
    for code in codes:
        ac = spice.read_table(folder / f"ac_{code}.txt", 3 * TAPS)
        if ac.shape[0] != FREQ_HZ.size or not np.allclose(ac[:, 0], FREQ_HZ, rtol=1e-6):
            raise spice.SimulationError(f"line_lag ac_{code}: not the {FREQ_HZ.size}-point grid it asked for")
        tran = spice.read_table(folder / f"tran_{code}.txt", 2 * TAPS)
        lag[code, live:], gain[code, live:], residual[code, live:] = 0.0, 1.0, 0.0
        for k in range(live):
            transfer = ac[:, 3 * k + 1] + 1j * ac[:, 3 * k + 2]
            measured = np.interp(grid, tran[:, 0], tran[:, 2 * k + 1])
            composed = composed_wave(FREQ_HZ, transfer, BITS, grid)
            lag[code, k], gain[code, k], residual[code, k] = best_lag(grid, measured, composed)
    return {"lag_s": lag, "gain": gain, "residual": residual, "codes": np.array(codes),
            "method": (f"{len(BITS)} bits at {TX_SWING_V:g} Vppd EMF over {channel}, x0..x4 fitted over the "
                       f"{FITTED_BITS} bits after the {LEAD_IN}-bit lead-in against their own AC, "
                       f"taps as {TAP_INPUT_FF} fF plus {WIRE_FF} fF of wire a side")}


def main() -> None:
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    name = sys.argv[1]
    channel = sys.argv[2] if len(sys.argv) == 3 else "channel_14db"
    if not (spice.ROOT / "channel" / f"{channel}.spice").exists():
        raise spice.SimulationError(f"no channel {channel} in channel/")
    workdir = spice.ROOT / "build" / "work" / "line_lag" / name
    corner = spice.Corner.local(name, workdir, cells=["rx_term", "bias_gen", "delay_cell"])
    found = characterise(corner, channel)
    print(f"{name}, {found['method']}")
    print("code  lag of x0..x4 against their AC, ps        gain of x0..x4 at that lag")
    for code in found["codes"]:
        lags = " ".join(f"{value * 1e12:6.1f}" for value in found["lag_s"][code])
        gains = " ".join(f"{value:5.3f}" for value in found["gain"][code])
        print(f"{code:4d}  {lags}     {gains}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"line_lag failed: {error}", file=sys.stderr)
        sys.exit(1)
