"""Delay cell with bias_gen: responses at every delay code, delay, ripple, gain, large-signal gain, IM3 and supply."""

import numpy as np

from rxlane import measure, spice

CODES = range(32)
# 10 MHz steps to 2 GHz, since delay and ripple are read up to 1 GHz only
F_START_HZ = 10e6
F_STEP_HZ = 10e6
F_POINTS = 200
# the summer's tap input with its wire on each side of port B, about 340 fF in place, beside the next cell's own input
LOAD_FF = 340
SOURCE_OHM = 50
IREF_UA = 100
TONES_HZ = (400e6, 500e6)
# Two-tone levels, both tones together at the cell's input. 0.35 Vppd is 1.4 times the line's long-run
# level, and "A CMOS 1Gb/s 5-Tap Transversal Equalizer Based on Inductorless 3rd-Order Delay Cells"
# reports its cell's IM3 at 0.3 Vppd (-27 dB, results section).
IM3_LEVELS_VPPD = {"im3": 0.35, "im3_0p3": 0.3}
IM3_LEVEL_TOLERANCE = 0.02
IM3_WINDOW_S = 10e-9
IM3_SETTLE_S = 4e-9
TARGET_PS = 250
# 10 ps gives the IM3 of 5 ps within 0.01 dB from 0.3 to 0.7 Vppd at tt, in 60% of the time
TRAN_STEP_S = 10e-12
# 0.25 Vppd, the long-run level of the line
STEP_PEAK_V = 0.125
STEP_EDGE_S = 50e-12
STEP_HOLD_S = 4e-9
STEP_DELAY_S = 0.5e-9
LEVEL_WINDOW_S = 1e-9
STEP_TRAN_S = 10e-12


def _fixture(vdd: float, code: int) -> str:
    bits = "".join(f"vd{bit} d{bit}s 0 {vdd if code >> bit & 1 else 0}\nrd{bit} d{bit}s d{bit} 1k\n"
                   for bit in range(5))
    return f"""
vsup vdd 0 {vdd}
vcell vddc 0 {vdd}
iref vdd iref {IREF_UA}u
rref vdd iref 1meg
{bits}
ven ens 0 {vdd}
ren ens en 1k
xbias iref d4 d3 d2 d1 d0 ibd0 ibd1 ibd2 ibd3 ibs ibt0 ibt1 ibt2 ibt3 ibt4 ibh0 ibh1 ibh2 ibh3
+ itn0 itn1 itn2 itn3 vdd 0 bias_gen
vmit itn0 itune 0
vmib ibd0 ibias 0

* source at the common mode of the lane
vcm cm 0 0.7
rsp sp inp {SOURCE_OHM}
rsn sn inn {SOURCE_OHM}

xdut inp inn outp outn en ibias itune vddc 0 delay_cell

* next cell and a Gilbert pair with its wire on each side
xnext outp outn nextp nextn en ibd1 itn1 vdd 0 delay_cell
xgilp outp 0 cparasitic c={LOAD_FF}f
xgiln outn 0 cparasitic c={LOAD_FF}f
xwirep nextp 0 cparasitic c={LOAD_FF}f
xwiren nextn 0 cparasitic c={LOAD_FF}f

* unused bias outputs into diode loads
"""


def _unused_loads() -> str:
    names = ["ibd2", "ibd3", "ibs", "ibt0", "ibt1", "ibt2", "ibt3", "ibt4", "ibh0", "ibh1", "ibh2", "ibh3",
             "itn2", "itn3"]
    return "".join(f"xload{name} {name} {name} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p "
                   f"ps=21.36u pd=10.76u\n" for name in names)


def _ac_deck(vdd: float, codes: list[int]) -> str:
    sources = "vsp sp cm dc 0 ac 0.5\nvsn sn cm dc 0 ac 0.5 180\n"
    steps = []
    for code in codes:
        alters = "".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}\n" for bit in range(5))
        steps.append(f"""{alters}op
let itune_{code} = i(vmit)
let supply_{code} = -i(vcell) + i(vmit) + i(vmib)
print itune_{code} supply_{code}
ac lin {F_POINTS} {F_START_HZ} {F_START_HZ + (F_POINTS - 1) * F_STEP_HZ}
wrdata ac_{code}.txt v(outp)-v(outn) v(inp)-v(inn)
""")
    return _fixture(vdd, codes[0]) + _unused_loads() + sources + ".control\n" + "".join(steps) + ".endc\n"


def tone_amplitudes(level_vppd: float, input_gains=(1.0, 1.0)) -> tuple[float, float]:
    """Amplitude on each side of the lower and the upper tone at the source, so that the two tones
    reach the cell's input equal and swing level_vppd together there.

    input_gains are |v(inp) - v(inn)| over the differential source voltage at the two tones. Each tone
    is level / 4 differential at the input, so the pair's envelope peaks at level / 2, and each side
    carries half.
    """
    if not np.isfinite(level_vppd) or level_vppd <= 0:
        raise ValueError(f"two-tone level {level_vppd!r} Vppd must be positive")
    gains = np.asarray(input_gains, dtype=float)
    if gains.shape != (2,) or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError(f"input gains {input_gains!r}: expected two positive numbers")
    low, high = level_vppd / 8 / gains
    return float(low), float(high)


def _im3_deck(vdd: float, code: int, level_vppd: float, input_gains=(1.0, 1.0)) -> str:
    low, high = TONES_HZ
    low_side, high_side = tone_amplitudes(level_vppd, input_gains)
    sources = (f"vsp sp mp sin(0 {low_side:.6g} {low:g})\nvtp mp cm sin(0 {high_side:.6g} {high:g})\n"
               f"vsn sn mn sin(0 {-low_side:.6g} {low:g})\nvtn mn cm sin(0 {-high_side:.6g} {high:g})\n")
    stop = IM3_SETTLE_S + IM3_WINDOW_S
    return (_fixture(vdd, code) + _unused_loads() + sources +
            f".control\ntran {TRAN_STEP_S} {stop} 0 {TRAN_STEP_S}\n"
            f"wrdata tone.txt v(outp)-v(outn) v(inp)-v(inn)\n.endc\n")


def _step_deck(vdd: float, code: int) -> str:
    # from the operating point at zero the input steps high, holds, steps low and holds
    times = _step_times()
    half = STEP_PEAK_V / 2
    sources = ""
    for side, sign in (("p", 1), ("n", -1)):
        points = zip(times, (0, 0, sign * half, sign * half, -sign * half, -sign * half))
        sources += f"v{side} s{side} cm pwl(" + " ".join(f"{time:g} {level:g}" for time, level in points) + ")\n"
    return (_fixture(vdd, code) + _unused_loads() + sources +
            f".control\ntran {STEP_TRAN_S} {times[-1]} 0 {STEP_TRAN_S}\n"
            f"wrdata step.txt v(inp)-v(inn) v(outp)-v(outn)\n.endc\n")


def _step_times() -> list[float]:
    high_end = STEP_DELAY_S + STEP_EDGE_S + STEP_HOLD_S
    low_end = high_end + STEP_EDGE_S + STEP_HOLD_S
    return [0, STEP_DELAY_S, STEP_DELAY_S + STEP_EDGE_S, high_end, high_end + STEP_EDGE_S, low_end]


def _step_windows() -> tuple[tuple[float, float], tuple[float, float]]:
    high_end, low_end = _step_times()[3], _step_times()[5]
    return (high_end - LEVEL_WINDOW_S, high_end), (low_end - LEVEL_WINDOW_S, low_end)


def long_run_gain(time_s, wave_in, wave_out, high_window_s, low_window_s) -> float:
    """Output step over input step, each the difference of its means over a settled high and low window."""
    time = np.asarray(time_s, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (wave_in, wave_out)]
    if time.ndim != 1 or time.size < 4 or any(wave.shape != time.shape for wave in waves):
        raise ValueError("time_s and the waves must be 1-D arrays of the same length, at least 4 points")
    if not all(np.all(np.isfinite(wave)) for wave in waves) or np.any(np.diff(time) <= 0):
        raise ValueError("waves not finite or time not increasing")

    def level(wave, window):
        start, stop = window
        if stop <= start or start < time[0] or stop > time[-1] + 1e-15:
            raise ValueError(f"window {start:g} to {stop:g} s lies outside the data")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"window {start:g} to {stop:g} s holds fewer than 2 points")
        return float(np.mean(wave[inside]))

    step_in = level(waves[0], high_window_s) - level(waves[0], low_window_s)
    if abs(step_in) < 1e-6:
        raise ValueError("no input step between the windows")
    return (level(waves[1], high_window_s) - level(waves[1], low_window_s)) / step_in


def _tone_amplitudes(time_s, wave, start_s, window_s, tones_hz):
    """Amplitude of the wave at any multiple of 1 / window_s, from an FFT over the window, and the
    two tones in order.

    The window must hold a whole number of periods of both tones and of their spacing.
    """
    time = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 16:
        raise ValueError("time_s and wave must be 1-D arrays of the same length, at least 16 points")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise ValueError("wave not finite or time not increasing")
    low, high = sorted(float(tone) for tone in tones_hz)
    spacing = high - low
    if spacing <= 0 or low <= spacing:
        raise ValueError(f"tones {tones_hz} must be distinct and the lower above their spacing")
    for tone in (low, high, spacing):
        periods = tone * window_s
        if abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"window {window_s:g} s is not a whole number of periods of {tone:g} Hz")
    if start_s < time[0] or start_s + window_s > time[-1] + 1e-15:
        raise ValueError(f"window {start_s:g} to {start_s + window_s:g} s lies outside the data")

    # uniform resampling over exactly the window
    samples = 4096
    grid = start_s + np.arange(samples) * window_s / samples
    spectrum = 2 * np.abs(np.fft.rfft(np.interp(grid, time, wave))) / samples
    bin_hz = 1 / window_s

    def amplitude(freq):
        return spectrum[int(round(freq / bin_hz))]

    return amplitude, low, high


def two_tone_im3_db(time_s, wave, start_s, window_s, tones_hz) -> float:
    """Worst third-order product (2f1-f2 or 2f2-f1) against the mean of the two tones, in dB.

    The window must hold a whole number of periods of both tones and of their spacing.
    """
    amplitude, low, high = _tone_amplitudes(time_s, wave, start_s, window_s, tones_hz)
    fundamental = (amplitude(low) + amplitude(high)) / 2
    if fundamental <= 0:
        raise ValueError("no signal at the tones")
    product = max(amplitude(2 * low - high), amplitude(2 * high - low))
    return float(20 * np.log10(max(product, 1e-15) / fundamental))


def two_tone_level_vppd(time_s, wave, start_s, window_s, tones_hz) -> float:
    """Level of two tones together, twice the sum of their amplitudes, as the envelope of equal tones
    swings peak to peak. The wave itself swings a little less, since the tones' peaks need not meet."""
    amplitude, low, high = _tone_amplitudes(time_s, wave, start_s, window_s, tones_hz)
    return float(2 * (amplitude(low) + amplitude(high)))


def characterise(corner: spice.Corner, codes=CODES) -> dict:
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code > 31 for code in codes):
        raise ValueError(f"delay codes must lie in 0 to 31, got {codes}")

    folder = spice.run(corner, "delay_ac", _ac_deck(corner.vdd, codes))
    names = [f"itune_{code}" for code in codes] + [f"supply_{code}" for code in codes]
    values = spice.measures(folder, names)
    freq = None
    response, inputs = [], []
    for code in codes:
        data = spice.read_table(folder / f"ac_{code}.txt", 6)
        if data.shape[0] != F_POINTS:
            raise spice.SimulationError(f"ac_{code}.txt: {data.shape[0]} points, expected {F_POINTS}")
        freq = data[:, 0]
        inputs.append(data[:, 4] + 1j * data[:, 5])
        response.append((data[:, 1] + 1j * data[:, 2]) / inputs[-1])
    response = np.array(response)

    delay_ps, ripple_pct, gain_db = [], [], []
    for row in response:
        delay, ripple = measure.delay_and_ripple(freq, row, f_max_hz=1e9)
        delay_ps.append(delay * 1e12)
        ripple_pct.append(ripple)
        gain_db.append(20 * np.log10(abs(row[0])))
    delay_ps = np.array(delay_ps)

    nearest = codes[int(np.argmin(np.abs(delay_ps - TARGET_PS)))]

    # the tones are set at the cell's input, past the 50 ohm source (0.1% lower at tt)
    tone_index = [int(np.argmin(np.abs(freq - tone))) for tone in TONES_HZ]
    if not np.allclose(freq[tone_index], TONES_HZ, rtol=1e-6):
        raise spice.SimulationError("delay_ac: the tones are not on the frequency grid")
    input_gains = np.abs(inputs[codes.index(nearest)][tone_index])
    im3 = {}
    for name, level in IM3_LEVELS_VPPD.items():
        tone = spice.run(corner, f"delay_{name}", _im3_deck(corner.vdd, nearest, level, input_gains))
        data = spice.read_table(tone / "tone.txt", 4)
        im3[f"{name}_db"] = two_tone_im3_db(data[:, 0], data[:, 1], IM3_SETTLE_S, IM3_WINDOW_S, TONES_HZ)
        reached = two_tone_level_vppd(data[:, 0], data[:, 3], IM3_SETTLE_S, IM3_WINDOW_S, TONES_HZ)
        if abs(reached / level - 1) > IM3_LEVEL_TOLERANCE:
            raise spice.SimulationError(f"delay_{name} at {corner.name}: the input swings {reached:.4g} Vppd, "
                                        f"not the {level:g} Vppd asked")
        im3[f"{name}_input_vppd"] = reached

    step = spice.run(corner, "delay_step", _step_deck(corner.vdd, nearest))
    data = spice.read_table(step / "step.txt", 4)
    ratio = long_run_gain(data[:, 0], data[:, 1], data[:, 3], *_step_windows())
    if ratio <= 0:
        raise spice.SimulationError(f"delay_step at {corner.name}: output step of the wrong sign ({ratio:.3f})")
    large_signal_gain_db = 20 * np.log10(ratio) - gain_db[codes.index(nearest)]

    middle = 16 if 16 in codes else nearest
    return {
        "codes": np.array(codes),
        "freq_hz": freq,
        "response": response,
        "delay_ps": delay_ps,
        "ripple_pct": np.array(ripple_pct),
        "gain_db": np.array(gain_db),
        "itune_ua": np.array([values[f"itune_{code}"] * 1e6 for code in codes]),
        "supply_ma": values[f"supply_{middle}"] * 1e3,
        "supply_code": middle,
        "nearest_code": nearest,
        **im3,
        "im3_code": nearest,
        "large_signal_gain_db": float(large_signal_gain_db),
        "large_signal_method": (f"{2 * STEP_PEAK_V:g} Vppd steps held {STEP_HOLD_S * 1e9:g} ns, mean of the last "
                                f"{LEVEL_WINDOW_S * 1e9:g} ns of each level, less the small-signal DC gain"),
        "im3_method": (f"two tones at {TONES_HZ[0] / 1e6:g} and {TONES_HZ[1] / 1e6:g} MHz, "
                       f"{' and '.join(f'{level:g}' for level in IM3_LEVELS_VPPD.values())} Vppd together "
                       f"at the cell's input, FFT of the differential output over "
                       f"{IM3_WINDOW_S * 1e9:g} ns after {IM3_SETTLE_S * 1e9:g} ns"),
        "load": f"next delay cell plus cparasitic {LOAD_FF} fF per side",
    }
