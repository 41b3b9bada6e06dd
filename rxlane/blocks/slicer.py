"""Slicer and threshold DAC at one corner: threshold against code, resolution time, kickback, load."""

import numpy as np

from rxlane import spice

COMMON_MODE = 0.65
SOURCE_OHM = 300
INPUT_WIRE = "16f"
CLOCK_PERIOD = 1e-9
CLOCK_START = 0.2e-9
CLOCK_EDGE = 30e-12
CYCLES = 4
BIAS_A = 50e-6
BIAS_SHUNT_OHM = "1meg"
CODE_SOURCE_OHM = "1k"

FIT_CODES = (-200, 0, 200)
RANGE_CODES = (255, -255)
SEARCH_V = (-0.45, 0.45)
SEARCH_STEPS = 6
WIDE_STEPS = 12
# A search starts in a window around code x 1 mV and falls back to SEARCH_V when the decisions
# at its ends do not differ.
WINDOW_FRACTION = 0.25
WINDOW_OFFSET_V = 0.025
DECISION_STEP = "10p"
RESOLVE_INPUT_V = 1e-3
LARGE_INPUT_V = 10e-3
CAP_FREQ = 1e9


# stimulus

def code_levels(code: int, vdd: float) -> dict[str, float]:
    """Pin levels of thr_dac for a signed code: sign and 8-bit magnitude, s high for negative."""
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool):
        raise ValueError(f"threshold code must be an integer, got {code!r}")
    if not -255 <= code <= 255:
        raise ValueError(f"threshold code {code} outside -255..+255")
    levels = {"s": vdd if code < 0 else 0.0}
    for bit in range(8):
        levels[f"m{bit}"] = vdd if (abs(code) >> bit) & 1 else 0.0
    return levels


def bench(vdd: float, code: int, input_p: str, input_n: str) -> str:
    """One slicer and its thr_dac, with the clock through an inverter pair and loaded outputs."""
    levels = code_levels(code, vdd)
    pins = ["s"] + [f"m{bit}" for bit in range(7, -1, -1)]
    codes = "\n".join(f"vcode_{pin} code_{pin}_src 0 {levels[pin]}\n"
                      f"rcode_{pin} code_{pin}_src code_{pin} {CODE_SOURCE_OHM}" for pin in pins)
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return f"""
* supplies
vslicer vdd_slicer 0 {vdd}
vdac vdd_dac 0 {vdd}
vaux vdd_aux 0 {vdd}

* clock through an inverter pair
vclock ck_src 0 pulse(0 {vdd} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CLOCK_PERIOD})
rclock ck_src ck_in 50
xck1n ck_mid ck_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck1p ck_mid ck_in vdd_aux vdd_aux sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck2n ck ck_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xck2p ck ck_mid vdd_aux vdd_aux sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xckwire ck 0 cparasitic c=10f

* input at the TIA common mode
vinp inp_src 0 {input_p}
vinn inn_src 0 {input_n}
rinp inp_src inp {SOURCE_OHM}
rinn inn_src inn {SOURCE_OHM}
xwirep inp 0 cparasitic c={INPUT_WIRE}
xwiren inn 0 cparasitic c={INPUT_WIRE}

* threshold code and bias
{codes}
ibias vdd_aux ibias {BIAS_A}
rbias vdd_aux ibias {BIAS_SHUNT_OHM}
xdac code_s code_m7 code_m6 code_m5 code_m4 code_m3 code_m2 code_m1 code_m0 refp refn ibias vdd_dac 0 thr_dac

* slicer and its loads
xslicer inp inn refp refn ck q qb vdd_slicer 0 slicer
xloadqn qload q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadqp qload q vdd_aux vdd_aux sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadqbn qbload qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadqbp qbload qb vdd_aux vdd_aux sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwireq q 0 cparasitic c=5f
xwireqb qb 0 cparasitic c=5f
"""


def differential(common: float, difference: float) -> tuple[str, str]:
    return f"dc {common + difference / 2:.7g}", f"dc {common - difference / 2:.7g}"


def toggling(common: float, centre: float, amplitude: float) -> tuple[str, str]:
    """Differential input that steps between centre + amplitude and centre - amplitude every cycle.

    Each step sits in the middle of the reset phase, with 50 ps edges.
    """
    times, values = [0.0], [centre + amplitude]
    for cycle in range(1, CYCLES + 1):
        edge = CLOCK_START + cycle * CLOCK_PERIOD - CLOCK_PERIOD / 4
        times += [edge, edge + 50e-12]
        values += [values[-1], 2 * centre - values[-1]]

    def pwl(sign: int) -> str:
        points = " ".join(f"{t:.4g} {common + sign * v / 2:.7g}" for t, v in zip(times, values))
        return f"pwl({points})"
    return pwl(1), pwl(-1)


# measurement

def decision_times() -> np.ndarray:
    """Instants just before each rising clock edge after the first, where q holds a decision."""
    return CLOCK_START + np.arange(1, CYCLES + 1) * CLOCK_PERIOD - 0.05e-9


def decisions(time_s, q_v, vdd: float, strict: bool = True) -> np.ndarray:
    """q at each decision instant as a bit. With strict, a q between the logic levels fails."""
    time_s, q_v = np.asarray(time_s, float), np.asarray(q_v, float)
    if time_s.ndim != 1 or time_s.shape != q_v.shape or time_s.size < 2 or not np.all(np.diff(time_s) > 0):
        raise ValueError("decisions need one increasing time axis and one q wave of the same length")
    if not np.all(np.isfinite(q_v)):
        raise ValueError("q wave holds non-finite values")
    instants = decision_times()
    if instants[-1] > time_s[-1]:
        raise ValueError(f"q wave ends at {time_s[-1]:.3g} s, before the last decision")
    levels = np.interp(instants, time_s, q_v)
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if strict and np.any(undecided):
        raise ValueError(f"q is not at a logic level at {instants[undecided]} s")
    return levels > vdd / 2


def majority(bits) -> bool:
    """Majority of the decisions after the first cycle, which starts from the operating point."""
    later = np.asarray(bits, bool)[1:]
    if later.size == 0 or later.size % 2 == 0:
        raise ValueError("majority needs an odd number of decisions after the first")
    return bool(later.sum() * 2 > later.size)


def bisect(decide, low: float, high: float, steps: int) -> float:
    """Input where decide() turns from False to True, searched in a fixed number of halvings."""
    if not low < high:
        raise ValueError(f"empty search range {low}..{high}")
    if steps < 1:
        raise ValueError("bisection needs at least one step")
    if not decide(high):
        raise ValueError(f"decision is low at the top of the search range ({high:g})")
    if decide(low):
        raise ValueError(f"decision is high at the bottom of the search range ({low:g})")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def fit_step(codes, thresholds) -> tuple[float, float]:
    """Slope and intercept of threshold against code by least squares."""
    codes, thresholds = np.asarray(codes, float), np.asarray(thresholds, float)
    if codes.shape != thresholds.shape or codes.ndim != 1:
        raise ValueError("codes and thresholds must be two lists of the same length")
    if np.unique(codes).size < 2:
        raise ValueError("a step needs at least two distinct codes")
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("non-finite threshold")
    slope, intercept = np.polyfit(codes, thresholds, 1)
    return float(slope), float(intercept)


def edge_delays(time_s, clock_v, q_v, vdd: float, start_s: float = 0.0) -> np.ndarray:
    """Delay from each rising clock crossing of vdd/2 after start_s to the next q crossing of vdd/2.

    Either direction of q counts.
    The q crossing must come before the next rising clock edge, or the edge has no decision and it fails.
    """
    time_s, clock_v, q_v = (np.asarray(x, float) for x in (time_s, clock_v, q_v))
    if not (time_s.shape == clock_v.shape == q_v.shape) or time_s.size < 2:
        raise ValueError("time, clock and q must have the same length")
    half = vdd / 2

    def crossings(wave, rising_only):
        above = wave > half
        index = np.nonzero(above[1:] != above[:-1])[0]
        if rising_only:
            index = index[above[index + 1]]
        fraction = (half - wave[index]) / (wave[index + 1] - wave[index])
        return time_s[index] + fraction * (time_s[index + 1] - time_s[index])

    clock_edges = crossings(clock_v, True)
    clock_edges = clock_edges[clock_edges >= start_s]
    q_edges = crossings(q_v, False)
    if clock_edges.size == 0:
        raise ValueError("no rising clock edge")
    delays = []
    for edge in clock_edges:
        later = q_edges[(q_edges > edge) & (q_edges < edge + CLOCK_PERIOD)]
        if later.size == 0:
            raise ValueError(f"q does not switch within a period of the clock edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    return np.asarray(delays)


def peak_deviation(time_s, node_v, source_v, start_s: float) -> float:
    """Largest |node - source| from start_s on."""
    time_s, node_v, source_v = (np.asarray(x, float) for x in (time_s, node_v, source_v))
    if not (time_s.shape == node_v.shape == source_v.shape):
        raise ValueError("time and waves must have the same length")
    window = time_s >= start_s
    if not np.any(window):
        raise ValueError(f"no samples after {start_s:g} s")
    return float(np.max(np.abs(node_v[window] - source_v[window])))


def capacitance(freq_hz: float, current_imag_a: float) -> float:
    """Capacitance seen by a 1 V ac source from the imaginary part of its branch current."""
    if freq_hz <= 0:
        raise ValueError("frequency must be positive")
    value = -current_imag_a / (2 * np.pi * freq_hz)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"input does not look capacitive (imaginary current {current_imag_a:g} A)")
    return float(value)


# simulation

def _transient(corner: spice.Corner, name: str, code: int, inputs: tuple[str, str], vectors: str,
               step: str) -> np.ndarray:
    stop = CLOCK_START + (CYCLES + 0.05) * CLOCK_PERIOD
    body = bench(corner.vdd, code, *inputs) + f"""
.control
tran {step} {stop:.4g}
wrdata wave.txt {vectors}
.endc
"""
    folder = spice.run(corner, name, body)
    return spice.read_table(folder / "wave.txt")


def decide(corner: spice.Corner, code: int, difference: float, input_cm_v: float = COMMON_MODE) -> tuple[bool, int]:
    """Majority decision for one input, and the number of decisions still metastable a cycle later."""
    data = _transient(corner, "slicer_decide", code, differential(input_cm_v, difference), "v(q)",
                      DECISION_STEP)
    if data.shape[1] != 2:
        raise spice.SimulationError(f"slicer_decide at {corner.name}: {data.shape[1]} columns, expected 2")
    bits = decisions(data[:, 0], data[:, 1], corner.vdd, strict=False)
    levels = np.interp(decision_times(), data[:, 0], data[:, 1])
    undecided = int(np.sum(np.abs(levels - corner.vdd / 2) < 0.3 * corner.vdd))
    return majority(bits), undecided


def search_window(code: int) -> tuple[float, float]:
    """First bracket of a threshold search, around code x 1 mV."""
    centre = code * 1e-3
    half = WINDOW_FRACTION * abs(centre) + WINDOW_OFFSET_V
    return max(centre - half, SEARCH_V[0]), min(centre + half, SEARCH_V[1])


def threshold(corner: spice.Corner, code: int, input_cm_v: float = COMMON_MODE) -> tuple[float, int]:
    """Decision threshold (V, differential at the slicer input) for one code, NaN where it has none,
    and the count of decisions that were still metastable a cycle after their clock edge.

    A slicer whose decision does not change across SEARCH_V has no threshold, which is a result.
    Near the threshold at the slow corner q can still sit between the logic levels a cycle later.
    Such a decision is read from the side of vdd/2 that q is on, and counted.
    """
    undecided = []

    def decide_at(v):
        try:
            bit, count = decide(corner, code, v, input_cm_v)
        except ValueError as error:
            raise spice.SimulationError(f"threshold at code {code}, {corner.name}: {error}") from error
        undecided.append(count)
        return bit

    low, high = search_window(code)
    if decide_at(high) and not decide_at(low):
        found = bisect(decide_at, low, high, SEARCH_STEPS)
    elif decide_at(SEARCH_V[1]) and not decide_at(SEARCH_V[0]):
        found = bisect(decide_at, *SEARCH_V, WIDE_STEPS)
    else:
        found = float("nan")
    return found, sum(undecided)


def resolution(delays_s, period_s: float = CLOCK_PERIOD) -> dict:
    """Worst resolution time and whether every edge resolved within its clock period.

    delays_s holds one delay a clock edge, NaN where q did not switch before the next edge.
    """
    delays = np.asarray(delays_s, float)
    if delays.ndim != 1 or delays.size == 0:
        raise ValueError("resolution needs at least one clock edge")
    if np.any(delays[np.isfinite(delays)] <= 0) or np.any(delays[np.isfinite(delays)] >= period_s):
        raise ValueError("a resolution delay lies outside its clock period")
    resolved = bool(np.all(np.isfinite(delays)))
    return {"resolved": resolved, "worst_ps": float(np.max(delays) * 1e12) if resolved else float("nan")}


def edge_delays_or_nan(time_s, clock_v, q_v, vdd: float, start_s: float) -> np.ndarray:
    """edge_delays with NaN for an edge that q did not answer within a period."""
    time_s, clock_v, q_v = (np.asarray(x, float) for x in (time_s, clock_v, q_v))
    delays = []
    half = vdd / 2
    above = clock_v > half
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size == 0:
        raise ValueError("no rising clock edge")
    edges = time_s[rising] + (half - clock_v[rising]) / (clock_v[rising + 1] - clock_v[rising]) * \
        (time_s[rising + 1] - time_s[rising])
    edges = edges[edges >= start_s]
    if edges.size == 0:
        raise ValueError("no rising clock edge after the start")
    for edge in edges:
        window = (time_s >= edge - CLOCK_PERIOD / 4) & (time_s < edge + CLOCK_PERIOD)
        try:
            delays.append(edge_delays(time_s[window], clock_v[window], q_v[window], vdd, edge - 1e-15)[0])
        except ValueError:
            delays.append(float("nan"))
    return np.asarray(delays)


def _dynamics_run(corner: spice.Corner, offset_v: float, amplitude_v: float, input_cm_v: float) -> dict:
    inputs = toggling(input_cm_v, offset_v, amplitude_v)
    data = _transient(corner, "slicer_dynamics", 0, inputs,
                      "v(ck) v(q) v(inp) v(inp_src) v(inn) v(inn_src) i(vslicer) i(vdac)", "1p")
    if data.shape[1] != 16:
        raise spice.SimulationError(f"slicer_dynamics at {corner.name}: {data.shape[1]} columns, expected 16")
    time = data[:, 0]
    ck, q = data[:, 1], data[:, 3]
    inp, inp_src, inn, inn_src = data[:, 5], data[:, 7], data[:, 9], data[:, 11]
    slicer_i, dac_i = -data[:, 13], -data[:, 15]
    # The first decision starts from the operating point and may not alternate, so the first two
    # clock edges are left out.
    start = CLOCK_START + 2 * CLOCK_PERIOD - CLOCK_PERIOD / 4
    try:
        delays = edge_delays_or_nan(time, ck, q, corner.vdd, start)
    except ValueError as error:
        raise spice.SimulationError(f"resolution at {corner.name}: {error}") from error
    window = (time >= CLOCK_START + CLOCK_PERIOD) & (time <= CLOCK_START + CYCLES * CLOCK_PERIOD)
    span = time[window]
    return {"delays": delays,
            "kick_p": peak_deviation(time, inp, inp_src, start), "kick_n": peak_deviation(time, inn, inn_src, start),
            "kick_diff": peak_deviation(time, inp - inn, inp_src - inn_src, start),
            "slicer_ua": np.trapezoid(slicer_i[window], span) / (span[-1] - span[0]) * 1e6,
            "dac_ua": np.trapezoid(dac_i[window], span) / (span[-1] - span[0]) * 1e6}


def dynamics(corner: spice.Corner, offset_v: float, input_cm_v: float = COMMON_MODE) -> dict:
    """Resolution time, kickback and supply currents with a +/-1 mV input around the threshold.

    A slicer that misses an edge at 1 mV gets resolves_1mv 0, and resolve_ps is then its time at
    LARGE_INPUT_V (NaN if it misses there too).
    """
    run = _dynamics_run(corner, offset_v, RESOLVE_INPUT_V, input_cm_v)
    small = resolution(run["delays"])
    result = {"resolves_1mv": int(small["resolved"]), "resolve_ps": small["worst_ps"],
              "resolve_each_ps": (run["delays"] * 1e12).tolist(), "resolve_input_mv": RESOLVE_INPUT_V * 1e3}
    if not small["resolved"]:
        large = resolution(_dynamics_run(corner, offset_v, LARGE_INPUT_V, input_cm_v)["delays"])
        result.update(resolve_ps=large["worst_ps"], resolve_input_mv=LARGE_INPUT_V * 1e3)
    result.update({"kickback_mv": max(run["kick_p"], run["kick_n"]) * 1e3, "kickback_p_mv": run["kick_p"] * 1e3,
                   "kickback_n_mv": run["kick_n"] * 1e3, "kickback_diff_mv": run["kick_diff"] * 1e3,
                   "supply_ua": float(run["slicer_ua"]), "dac_supply_ua": float(run["dac_ua"])})
    return result


def input_capacitance(corner: spice.Corner, input_cm_v: float = COMMON_MODE) -> dict:
    """Input capacitance per side at 1 GHz, in reset (ck low) and in evaluation (ck held high)."""
    vdd = corner.vdd
    levels = code_levels(0, vdd)
    codes = "\n".join(f"vcode_{pin} code_{pin} 0 {level}" for pin, level in levels.items())
    slicers = []
    for state, clock in (("reset", 0.0), ("evaluate", vdd)):
        slicers.append(f"""
vck_{state} ck_{state} 0 {clock}
vinp_{state} inp_{state} 0 dc {input_cm_v + 0.5e-3} ac 1
vinn_{state} inn_{state} 0 dc {input_cm_v - 0.5e-3} ac 0
x{state} inp_{state} inn_{state} refp refn ck_{state} q_{state} qb_{state} vdd 0 slicer""")
    body = f"""
vsupply vdd 0 {vdd}
{codes}
ibias vdd ibias {BIAS_A}
xdac code_s code_m7 code_m6 code_m5 code_m4 code_m3 code_m2 code_m1 code_m0 refp refn ibias vdd 0 thr_dac
{''.join(slicers)}
.control
ac lin 1 {CAP_FREQ} {CAP_FREQ}
let current_reset = imag(i(vinp_reset))
let current_evaluate = imag(i(vinp_evaluate))
print current_reset current_evaluate
.endc
"""
    folder = spice.run(corner, "slicer_cap", body)
    values = spice.measures(folder, ["current_reset", "current_evaluate"])
    reset = capacitance(CAP_FREQ, values["current_reset"]) * 1e15
    evaluate = capacitance(CAP_FREQ, values["current_evaluate"]) * 1e15
    return {"input_cap_ff": max(reset, evaluate), "input_cap_reset_ff": reset,
            "input_cap_evaluate_ff": evaluate}


def characterise(corner: spice.Corner, input_cm_v: float = COMMON_MODE, full: bool = True) -> dict:
    """Step, offset, resolution, kickback and load at one corner and input common mode.

    The range is the fit at +-255 codes. A threshold that could not be found is NaN, and so is
    every figure that depends on it. With full False only the thresholds are searched, which give
    the step, range and offset.
    """
    searches = {code: threshold(corner, code, input_cm_v) for code in FIT_CODES}
    thresholds = {code: value for code, (value, _) in searches.items()}
    found = [code for code in FIT_CODES if np.isfinite(thresholds[code])]
    if len(found) >= 2:
        step, intercept = fit_step(found, [thresholds[code] for code in found])
    else:
        step, intercept = float("nan"), float("nan")
    offset = thresholds[0]
    result = {
        "input_cm_v": input_cm_v,
        "threshold_step_mv": step * 1e3,
        "threshold_range_mv": [(step * code + intercept) * 1e3 for code in RANGE_CODES],
        "offset_mv": offset * 1e3,
        "thresholds_mv": {code: value * 1e3 for code, value in thresholds.items()},
        "metastable_decisions": sum(count for _, count in searches.values()),
    }
    if full:
        result.update(dynamics(corner, offset if np.isfinite(offset) else 0.0, input_cm_v))
        result.update(input_capacitance(corner, input_cm_v))
    return result
