"""Lane benches: block characterisation, the first-cut model and the transistor lane.

    python3 -m rxlane.bench blocks|lane|lane_long|lane_short                       under signoff (a command bench)
    python3 -m rxlane.bench blocks|lane|lane_long|lane_short --local tt [--jobs 4] a designer's run outside signoff
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import measure, model, spice
from rxlane.blocks import clocking, delay, large_signal, noise, padload, slicer, summer, tune

ROOT = spice.ROOT
UI = 500e-12
LEAD_IN = 16
PRBS_BITS = 127
FLUSH = 12
TX_START = 2e-9
RESET_RELEASE = 1.5e-9
TX_COMMON_MODE = 0.7
TX_SWING = 0.9
TX_EDGE = 60e-12
CLOCK_EDGE = 30e-12
CODE_SOURCE_OHM = "1k"
# The model grid: a 25 ns window, longer than the channel's memory, and nothing of the channel or the
# transmitter's edges is left above 8 GHz.
FREQ = np.arange(1, 201) * 40e6


def log(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def figure(name: str, value: float) -> None:
    if not np.isfinite(value):
        raise spice.SimulationError(f"figure {name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


# code levels

def sign_magnitude(code: int, bits: int) -> list[int]:
    """Sign bit first, then the magnitude from its most significant bit."""
    limit = 2 ** bits - 1
    if not -limit <= code <= limit:
        raise ValueError(f"code {code} outside +-{limit}")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(bits - 1, -1, -1)]


def code_pins(taps: list[int], thresholds: list[int], delay_code: int) -> dict[str, int]:
    if len(taps) != 5 or len(thresholds) != 4:
        raise ValueError("five tap codes and four threshold codes are needed")
    if not 0 <= delay_code <= 31:
        raise ValueError(f"delay code {delay_code} outside 0..31")
    pins = {}
    for k, tap in enumerate(taps):
        levels = sign_magnitude(tap, 5)
        pins[f"t{k}s"] = levels[0]
        pins.update({f"t{k}m{4 - i}": level for i, level in enumerate(levels[1:])})
    for k, threshold in enumerate(thresholds):
        levels = sign_magnitude(threshold, 8)
        pins[f"r{k}s"] = levels[0]
        pins.update({f"r{k}m{7 - i}": level for i, level in enumerate(levels[1:])})
    pins.update({f"d{bit}": (delay_code >> bit) & 1 for bit in range(5)})
    return pins


LANE_CODE_PORTS = ([f"t{k}{pin}" for k in range(5) for pin in ("s", "m4", "m3", "m2", "m1", "m0")]
                   + [f"r{k}{pin}" for k in range(4) for pin in ["s"] + [f"m{b}" for b in range(7, -1, -1)]]
                   + [f"d{bit}" for bit in range(4, -1, -1)])
LANE_OUTPUTS = [f"q{stream}b{bit}" for stream in range(4) for bit in range(4)]


def code_sources(pins: dict[str, int], vdd: float) -> str:
    """Code levels at 0 or vdd, each through its source impedance, the way the register block drives them."""
    return "\n".join(f"vc_{name} c_{name} 0 {vdd * level}\nrc_{name} c_{name} {name} {CODE_SOURCE_OHM}"
                     for name, level in pins.items()) + "\n"


def enable_source(en_long: int, vdd: float) -> str:
    """en_long of delay cells 3 and 4 through its source impedance."""
    if en_long not in (0, 1):
        raise ValueError(f"en_long {en_long!r} is neither 0 nor 1")
    return f"ven enl_s 0 {vdd * en_long}\nren enl_s enl {CODE_SOURCE_OHM}\n"


def lane_instance(pins: dict[str, int], vdd: float, en_long: int = 1) -> str:
    """The analog path (rx_analog) with its code levels, reference current and supply, for small-signal
    runs with the slicer clocks held low: nothing of the clocking or demultiplexers loads an analog net."""
    ports = " ".join(["padp padn ck0in ck180in iref enl"] + LANE_CODE_PORTS + ["s0 s1 s2 s3 tiap tian vdd 0"])
    return f"""
.include {ROOT / 'circuits' / 'rx_analog.spice'}
vvdd vdd 0 {vdd}
* reference current, 1 Mohm source impedance
iref vdd iref 100u
rref vdd iref 1meg
{enable_source(en_long, vdd)}{code_sources(pins, vdd)}
xana {ports} rx_analog
"""


def front_end(channel: str, emf: str) -> str:
    """Transmitter, pads and channel: 50 ohm per side and 200 fF at each end."""
    return f"""
.include {ROOT / 'channel' / (channel + '.spice')}
{emf}
rtxp txsp txp 50
rtxn txsn txn 50
ctxp txp 0 200f
ctxn txn 0 200f
xch txp txn padp padn {channel}
cpadp padp 0 200f
cpadn padn 0 200f
"""


# block figures at the corner

def reset_codes() -> dict:
    """The reset taps with every threshold at 0, at which the delay line is characterised in place."""
    return {"taps": list(model.RESET_CODES["taps"]), "thresholds": [0, 0, 0, 0]}


def chain_circuit(corner: spice.Corner, codes: dict, channel: str, en_long: int) -> str:
    """Transmitter, channel and analog path at the given taps, with the slicer clocks held low."""
    pins = code_pins(codes["taps"], codes["thresholds"], 16)
    emf = f"vtxp txsp 0 dc {TX_COMMON_MODE} ac 0.5\nvtxn txsn 0 dc {TX_COMMON_MODE} ac 0.5 180"
    clocks = f"vck0 ck0s 0 0\nrck0 ck0s ck0in 50\nvck180 ck180s 0 0\nrck180 ck180s ck180in 50"
    return front_end(channel, emf) + clocks + lane_instance(pins, corner.vdd, en_long)


def chain_response(corner: spice.Corner, codes: dict, channel: str = "channel_14db",
                   en_long: int = 1) -> tuple[np.ndarray, np.ndarray, str, dict]:
    """Transmitter EMF to each tap input (32, 5, nf) and to the TIA output (32, nf), in place in the
    lane at the given taps, at every delay code; also the lane's operating point, as nodesets and as
    node voltages."""
    circuit = chain_circuit(corner, codes, channel, en_long)
    point = spice.operating_point(corner, "chain_op", circuit)
    guess = spice.nodesets(point)
    nodes = " ".join(f"v(xana.{p}p)-v(xana.{p}n)" for p in ("x1", "x2", "x3", "x4"))
    sweeps = []
    for code in range(32):
        sweeps += [f"alter vc_d{bit} dc = {corner.vdd * ((code >> bit) & 1)}" for bit in range(5)]
        sweeps += [f"ac lin {len(FREQ)} {FREQ[0]} {FREQ[-1]}", f"wrdata chain_{code}.txt v(xana.x0p)-v(xana.x0n) {nodes} v(tiap)-v(tian)"]
    nodes_line = "\n".join(sweeps)
    # A 1 Tohm shunt on every node lets each code's operating point converge: with cells 3 and 4 powered
    # down, code 15 at tt failed gmin and source stepping without it (the op moves by under 0.1 mV).
    body = circuit + guess + f"""
.options rshunt=1e12
.control
{nodes_line}
.endc
"""
    folder = spice.run(corner, "chain_ac", body)
    response = np.zeros((32, 5, len(FREQ)), complex)
    tia = np.zeros((32, len(FREQ)), complex)
    for code in range(32):
        data = spice.read_table(folder / f"chain_{code}.txt", 18)
        if not np.allclose(data[:, 0], FREQ, rtol=1e-6):
            raise spice.SimulationError(f"chain_{code}: unexpected frequency grid")
        for k in range(5):
            response[code, k] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
        tia[code] = data[:, 16] + 1j * data[:, 17]
    # the analog path's operating point, named as it sits inside the whole lane
    lane_guess = spice.nodesets({f"xlane.{node}": value for node, value in point.items()
                                 if node.startswith("xana.")})
    return response, tia, lane_guess, point


def resample(freq_hz, response, grid) -> np.ndarray:
    """A smooth block response on the model's grid, by magnitude and unwrapped phase."""
    freq_hz, response = np.asarray(freq_hz), np.asarray(response)
    if grid[0] < freq_hz[0] or grid[-1] > freq_hz[-1]:
        raise ValueError("block response does not cover the model grid")
    magnitude = np.interp(grid, freq_hz, np.abs(response))
    phase = np.interp(grid, freq_hz, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def inplace_delays(response: np.ndarray, cells: int = 4) -> tuple[np.ndarray, np.ndarray]:
    """Delay (s) and ripple (%) of the first cells in place, from neighbouring tap inputs (32, cells)."""
    delays = np.zeros((32, cells))
    ripples = np.zeros((32, cells))
    for code in range(32):
        for cell in range(cells):
            ratio = response[code, cell + 1] / response[code, cell]
            delays[code, cell], ripples[code, cell] = measure.delay_and_ripple(FREQ, ratio, f_max_hz=1e9)
    return delays, ripples


def nearest_code(delays: np.ndarray) -> int:
    """The delay code whose mean cell delay lies nearest 250 ps."""
    return int(np.argmin(np.abs(np.asarray(delays).mean(axis=1) - 250e-12)))


def characterise(corner: spice.Corner, channel: str = "channel_14db", en_long: int = 1, full: bool = False,
                 jobs: int = 1) -> tuple[model.LaneData, dict]:
    """The model's data at the corner over the given channel, with delay cells 3 and 4 enabled
    (en_long 1) or powered down (0), and with full every block figure besides.

    Without full only what training and the lane use is simulated: the summer whole (its headroom
    points cost about 2 of its 60 CPU seconds at tt), the slicer's thresholds, the clocking's
    sampling delay and the delay line in place. With full the delay cell's own fixture, bias_gen's
    tune current at the 32 codes and the in-place large-signal, noise and pad-load runs follow the
    delay line in place. jobs is the most
    ngspice runs at once.
    """
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, not {jobs}")
    reset = reset_codes()

    def summer_and_slicer():
        summed = summer.characterise(corner)
        return summed, slicer.characterise(corner, summed["out_cm_v"], full=full)

    def chain_and_linearity():
        found = chain_response(corner, reset, channel, en_long)
        delayed = inplace = tuned = None
        if full:
            nearest = nearest_code(inplace_delays(found[0], 4 if en_long else 2)[0])
            log(f"[{corner.name}] delay cell linearity at code {nearest}")
            delayed = delay.characterise(corner, codes=[nearest])
            log(f"[{corner.name}] tune current at the 32 codes")
            tuned = tune.characterise(corner)
            log(f"[{corner.name}] large-signal gains, TIA noise and pad load in place at the reset codes")
            point = found[3]
            circuit = chain_circuit(corner, reset, channel, en_long)
            analog = lane_instance(code_pins(reset["taps"], reset["thresholds"], 16), corner.vdd, en_long)
            inplace = {"large_signal": large_signal.characterise(corner, circuit, point),
                       "noise": noise.characterise(corner, circuit, point),
                       "pad": padload.characterise(corner, analog, point)}
        return found, delayed, inplace, tuned

    # Three chains of single-threaded ngspice runs side by side: the slicer runs at the summer's
    # output common mode, and the clocking and the delay line in place need neither. A fourth
    # run solves the clocking searches' starting state beside its first transient.
    log(f"[{corner.name}] summer then slicer, clocking, and the delay line in place over {channel} "
        f"with en_long {en_long} at 32 codes, at most {jobs} ngspice {'run' if jobs == 1 else 'runs'} at once")
    with ThreadPoolExecutor(max_workers=min(jobs, 3)) as pool:
        front = pool.submit(summer_and_slicer)
        clocks = pool.submit(clocking.characterise, corner, full=full, side_by_side=jobs >= 4)
        chain = pool.submit(chain_and_linearity)
        summed, sliced = front.result()
        clocked = clocks.result()
        (response, tia, guess, point), delayed, inplace, tuned = chain.result()
    step = sliced["threshold_step_mv"] * 1e-3
    offset = sliced["offset_mv"] * 1e-3
    # with en_long low, cells 3 and 4 hold their outputs and have no delay to measure
    delays, ripples = inplace_delays(response, 4 if en_long else 2)
    nearest = nearest_code(delays)
    data = model.LaneData(
        corner=corner.name, freq_hz=FREQ, tap_inputs=response,
        tap_weight=np.asarray(summed["tap_weight"]),
        summer_shape=resample(summed["freq_hz"], summed["shape"], FREQ),
        threshold_step_v=step, slicer_offset_v=np.full(4, offset),
        sampling_delay_s={phase: clocked["sampling_delay_ps"][phase] * 1e-12 for phase in ("ck0", "ck180")},
        bit_rate=1 / UI, tx_swing_v=TX_SWING, tx_edge_s=TX_EDGE, en_long=en_long)
    return data, {"summer": summed, "slicer": sliced, "clocking": clocked, "delay": delayed,
                  "response": response, "tia": tia, "nodesets": guess, "point": point,
                  "delays": delays, "ripples": ripples, "nearest": nearest, "channel": channel,
                  "inplace": inplace, "tune": tuned}


def block_figures(data: model.LaneData, blocks: dict) -> None:
    delays, ripples, nearest = blocks["delays"], blocks["ripples"], blocks["nearest"]
    figure("delay_code_250ps", nearest)
    figure("delay_min_ps", delays[nearest].min() * 1e12)
    figure("delay_max_ps", delays[nearest].max() * 1e12)
    figure("delay_ripple_pct", ripples[nearest].max())
    figure("delay_range_low_ps", delays[0].mean() * 1e12)
    figure("delay_range_high_ps", delays[31].mean() * 1e12)
    response = blocks["response"]
    gains = [20 * np.log10(abs(response[nearest, cell + 1, 0] / response[nearest, cell, 0])) for cell in range(4)]
    figure("delay_gain_db", max(gains, key=abs))
    delayed = blocks["delay"]
    figure("delay_im3_db", delayed["im3_db"])
    figure("delay_im3_input_vppd", delayed["im3_input_vppd"])
    figure("delay_im3_0p3_db", delayed["im3_0p3_db"])
    figure("delay_im3_0p3_input_vppd", delayed["im3_0p3_input_vppd"])
    figure("delay_large_signal_gain_db", delayed["large_signal_gain_db"])
    figure("delay_cell_ma", delayed["supply_ma"])
    figure("tune_current_error_pct", blocks["tune"]["error_pct"])
    inplace = blocks["inplace"]
    for name, value in large_signal.figures(inplace["large_signal"]).items():
        figure(name, value)
    figure("tia_noise_mv", inplace["noise"]["tia_noise_v"] * 1e3)
    figure("pad_load_ff", inplace["pad"]["pad_load_ff"])
    figure("pad_esd_ff", inplace["pad"]["pad_esd_ff"])

    # the model's composition against the lane's own small-signal response at the reset codes
    taps = model.RESET_CODES["taps"]
    composed = sum(data.tap_weight[k, taps[k] + 31] * data.tap_inputs[16, k] for k in range(5)) * data.summer_shape
    band = FREQ <= 2e9
    measured = blocks["tia"][16]
    figure("model_small_signal_error_pct",
           100 * np.max(np.abs(composed[band] - measured[band])) / np.max(np.abs(measured[band])))

    summed = blocks["summer"]
    figure("sum_bw_ghz", summed["sum_bw_ghz"])
    figure("sum_peaking_db", summed["sum_peaking_db"])
    figure("sum_headroom_mv", summed["headroom_mv"])
    figure("sum_full_scale_gain", float(np.max(np.abs(summed["tap_weight"]))))
    figure("tia_cm_v", summed["out_cm_v"])

    sliced = blocks["slicer"]
    figure("threshold_step_mv", sliced["threshold_step_mv"])
    figure("threshold_range_mv", float(np.min(np.abs(sliced["threshold_range_mv"]))))
    figure("slicer_resolves_1mv", sliced["resolves_1mv"])
    figure("slicer_resolve_ps", sliced["resolve_ps"])
    figure("slicer_resolve_input_mv", sliced["resolve_input_mv"])
    figure("slicer_kickback_mv", sliced["kickback_mv"])

    clocked = blocks["clocking"]
    figure("demux_margin_ps", clocked["demux_margin_ps"])
    figure("demux_clk_to_q_min_ps", clocked["demux_clk_to_q_ps"]["min"])
    figure("demux_clk_to_q_max_ps", clocked["demux_clk_to_q_ps"]["max"])
    figure("ck250_delay_ps", clocked["ck250_delay_ps"])
    figure("sampling_delay_ps", clocked["sampling_delay_ps"]["ck0"])
    figure("sampling_delay_ck180_ps", clocked["sampling_delay_ps"]["ck180"])


# transistor lane

def sent_bits() -> np.ndarray:
    prbs = measure.prbs7(127)
    return np.concatenate([prbs[-LEAD_IN:], prbs, prbs[:FLUSH]])


def transmitter_pwl(bits: np.ndarray, sign: int) -> str:
    """One side of the transmitter EMF: linear edges of TX_EDGE centred on the bit boundaries.

    Before the first bit both sides rest at the common mode, the mean of balanced data, where a running
    link holds the board trace's slow memory (a 50 ns tail, longer than the model's 25 ns window). A
    rest at a zero would start the lane with the trace charged to a long run of zeros, and that
    baseline decays through the whole compared window (the model's design note, rest level).
    """
    points = [(0.0, TX_COMMON_MODE)]
    level = 0
    for n, bit in enumerate(bits):
        new = 1 if bit else -1
        if new != level:
            edge = TX_START + n * UI
            points.append((edge - TX_EDGE / 2, TX_COMMON_MODE + sign * level * TX_SWING / 4))
            points.append((edge + TX_EDGE / 2, TX_COMMON_MODE + sign * new * TX_SWING / 4))
            level = new
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


LANE_DECK = ROOT / "benches" / "lane.sp"


def deck_settings(deck: str, options: str | None = None, max_step: str | None = None) -> str:
    """The deck with its .options line replaced by options (an empty string leaves ngspice's
    defaults) and the largest step of its tran line by max_step. None keeps the deck's own."""
    lines = deck.split("\n")
    found = [k for k, line in enumerate(lines) if line.lower().startswith(".options ")]
    if options is not None:
        if len(found) != 1:
            raise spice.SimulationError(f"the deck has {len(found)} .options lines, expected one")
        lines[found[0]] = f".options {options}" if options.strip() else "* ngspice's default options"
    if max_step is not None:
        runs = [k for k, line in enumerate(lines) if re.fullmatch(r"tran \S+ \S+ \S+ \S+", line.strip())]
        if len(runs) != 1:
            raise spice.SimulationError(f"the deck has {len(runs)} tran lines with a largest step, expected one")
        words = lines[runs[0]].split()
        lines[runs[0]] = " ".join(words[:4] + [max_step])
    return "\n".join(lines)


def run_lane(corner: spice.Corner, data: model.LaneData, codes: dict, bits: np.ndarray, guess: str = "",
             channel: str = "channel_14db", name: str = "lane", options: str | None = None,
             max_step: str | None = None) -> dict:
    """The transistor lane of benches/lane.sp, with its circuits, stimulus, code levels and nodesets
    written as files beside the deck. options and max_step change the deck's solver settings
    (deck_settings)."""
    pins = code_pins(codes["taps"], codes["thresholds"], codes["delay"])
    edges = model.clock_edges(data, codes["phase_s"], TX_START)
    half = 1e-9 / 2 - CLOCK_EDGE
    stop = TX_START + len(bits) * UI + 3e-9
    deck = deck_settings(LANE_DECK.read_text(), options, max_step)
    if f"tran 2p {stop * 1e9:g}n " not in deck:
        raise spice.SimulationError(f"{LANE_DECK.name} does not run to {stop * 1e9:g} ns for {len(bits)} bits")
    channel_file = ROOT / "channel" / f"{channel}.spice"
    if not channel_file.exists():
        raise spice.SimulationError(f"missing channel {channel_file}")

    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane_circuits.spice").write_text(
        f"* written by rxlane/bench.py: lane levels and the {channel} board channel\n"
        f".include {ROOT / 'circuits' / 'rx_analog.spice'}\n.include {ROOT / 'circuits' / 'rx_lane.spice'}\n"
        f".include {channel_file}\n"
        # the deck names the board channel `channel`, whichever trace this run uses
        f".subckt channel inp inn outp outn\nxch inp inn outp outn {channel}\n.ends channel\n")
    (folder / "lane_stimulus.spice").write_text(
        f"* written by rxlane/bench.py: {len(bits)} bits from {TX_START * 1e9:g} ns, phase {codes['phase_s'] * 1e12:.1f} ps\n"
        f"vtxp txsp 0 pwl({transmitter_pwl(bits, +1)})\n"
        f"vtxn txsn 0 pwl({transmitter_pwl(bits, -1)})\n"
        f"vck0 ck0s 0 pulse(0 {corner.vdd} {edges['ck0']:.5e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.5e} 1n)\n"
        f"vck180 ck180s 0 pulse(0 {corner.vdd} {edges['ck180']:.5e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.5e} 1n)\n"
        f"vrst rsts 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {corner.vdd})\n")
    (folder / "lane_codes.spice").write_text(
        f"* written by rxlane/bench.py: taps {codes['taps']}, thresholds {codes['thresholds']}, "
        f"delay {codes['delay']}, en_long {data.en_long}\n"
        + enable_source(data.en_long, corner.vdd) + code_sources(pins, corner.vdd))
    (folder / "lane_nodesets.spice").write_text("* written by rxlane/bench.py: operating point of the analog path\n"
                                                + guess + "\n")
    folder = spice.run(corner, name, deck.split("\n", 1)[1])
    table = spice.read_table(folder / "lane.txt", 2 * (3 + len(LANE_OUTPUTS)))
    return {"time": table[:, 0], "tia": table[:, 1], "supply": -table[:, 3], "ck250": table[:, 5],
            "q": table[:, 7::2], "folder": folder}


def decisions(wave: dict, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """The +h1 and -h1 decision streams, bit-interleaved, read from the demultiplexer words."""
    time, ck250 = wave["time"], wave["ck250"]
    rising = measure.rising_edges(time, ck250, vdd)
    if len(rising) < 4:
        raise spice.SimulationError("ck250 has fewer than four rising edges")
    loads = rising + clocking.WORD_READ_DELAY_S
    loads = loads[loads < time[-1]]
    streams = []
    for stream in range(4):
        words = np.column_stack([measure.logic_levels(measure.sample_at(time, wave["q"][:, 4 * stream + bit], loads),
                                                      vdd) for bit in range(4)])
        streams.append(measure.unpack_words(words, clocking.BIT_ORDER))
    even_lag, odd_lag = clocking.STREAM_LAG_BITS["even"], clocking.STREAM_LAG_BITS["odd"]
    trim = max(even_lag, odd_lag)

    # a stream with lag m is read from index trim - m, so each even bit meets the odd bit after it
    def aligned(stream, lag):
        return stream[trim - lag: len(stream) - lag]

    plus = measure.interleave(aligned(streams[0], even_lag), aligned(streams[2], odd_lag))
    minus = measure.interleave(aligned(streams[1], even_lag), aligned(streams[3], odd_lag))
    return plus, minus


# one bit ahead of the compared bits, because the first sample only serves as the previous bit
EYE_WINDOW = np.arange(LEAD_IN - 1, LEAD_IN + PRBS_BITS)


def compare(data: model.LaneData, codes: dict, wave: dict, bits: np.ndarray, vdd: float) -> dict:
    """Errors of the decided bits against the sent ones, and the TIA eye at the codes' phase."""
    plus, minus = decisions(wave, vdd)
    received = measure.speculative_select(plus, minus, 0)
    lag, errors = measure.align_and_count(received, bits, LEAD_IN, PRBS_BITS, len(received) - LEAD_IN - PRBS_BITS)
    samples = measure.sample_at(wave["time"], wave["tia"], TX_START + EYE_WINDOW * UI + codes["phase_s"])
    h1_v = codes["h1"] * data.threshold_step_v
    eyes = measure.conditional_eyes(samples, bits[EYE_WINDOW], h1_v)
    eyes_at_scan = measure.conditional_eyes(samples, bits[EYE_WINDOW], h1_v, codes["scan"] * data.threshold_step_v)
    return {"lag": lag, "errors": errors, "eye": min(eyes), "eyes": eyes, "eyes_at_scan": eyes_at_scan}


def lane_figures(corner: spice.Corner, data: model.LaneData, codes: dict, wave: dict, bits: np.ndarray) -> dict:
    result = compare(data, codes, wave, bits, corner.vdd)
    figure("bits", PRBS_BITS)
    figure("errors", result["errors"])
    figure("alignment_lag_bits", result["lag"])

    eye = result["eye"]
    figure("tia_eye_mv", eye * 1e3)
    h1_v = codes["h1"] * data.threshold_step_v
    plus, minus = result["eyes"]
    figure("tia_eye_plus_mv", plus * 1e3)
    figure("tia_eye_minus_mv", minus * 1e3)
    # the same pair against the thresholds as the slicers get them, moved by the trained SCAN
    figure("tia_eye_at_scan_mv", min(result["eyes_at_scan"]) * 1e3)
    model_eye = measure.conditional_eye(model.samples(data, codes, bits, codes["phase_s"])[EYE_WINDOW],
                                        bits[EYE_WINDOW], h1_v)
    figure("model_eye_noiseless_mv", model_eye * 1e3)
    figure("model_agreement_pct", 100 * abs(model_eye - eye) / abs(eye) if eye != 0 else 1e3)
    start, stop = TX_START + LEAD_IN * UI, TX_START + (LEAD_IN + PRBS_BITS) * UI
    figure("energy_pj_per_bit", measure.energy_per_bit(wave["time"], wave["supply"], corner.vdd, start, stop, 1 / UI))
    return result


def code_figures(codes: dict, blocks: dict) -> None:
    """The firmware's codes, and the delay cells in place at the trained delay code."""
    for k, tap in enumerate(codes["taps"]):
        figure(f"tap{k}_code", tap)
    figure("delay_code", codes["delay"])
    delays, ripples = blocks["delays"][codes["delay"]], blocks["ripples"][codes["delay"]]
    figure("delay_trained_min_ps", delays.min() * 1e12)
    figure("delay_trained_max_ps", delays.max() * 1e12)
    figure("delay_trained_ripple_pct", ripples.max())
    figure("h1_code", codes["h1"])
    figure("scan_code", codes["scan"])
    for k, (trim, threshold) in enumerate(zip(codes["trims"], codes["thresholds"])):
        figure(f"trim{k}_code", trim)
        figure(f"threshold{k}_code", threshold)
    figure("phase_ps", codes["phase_s"] * 1e12)
    figure("retrained", int(codes["retrained"]))


def trained(corner: spice.Corner, data: model.LaneData, blocks: dict, plots: Path | None = None) -> dict:
    """Codes from the firmware on the model's bit-level mode, and the statistical eye at them."""
    from rxlane import stateye, training

    log(f"[{corner.name}] firmware trains on the bit-level model")
    codes = training.train(data)
    code_figures(codes, blocks)
    eye = stateye.statistical_eye(data, codes, codes["phase_s"])
    figure("model_eye_mv", eye["height_v"] * 1e3)
    figure("model_eye_width_ui", eye["width_ui"])
    if blocks.get("inplace"):
        measured = blocks["inplace"]["noise"]["tia_noise_v"]
        figure("model_eye_measured_noise_mv", noise.model_eye_v(data, codes, measured) * 1e3)
    if plots:
        from rxlane import plots as drawing
        drawing.bathtub_png(eye, Path(plots) / f"bathtub_{corner.name}.png", corner.name)
        drawing.training_trace(codes["trace_runs"], Path(plots) / f"training_{corner.name}.png", corner.name)
    return codes


# channel and en_long of each bench
SETUPS = {"blocks": ("channel_14db", 1), "lane": ("channel_14db", 1),
          "lane_long": ("channel_18db", 1), "lane_short": ("channel_6db", 0)}
TAP_INPUT_NODES = {3: ("xana.x3p", "xana.x3n"), 4: ("xana.x4p", "xana.x4n")}


def common_mode_shifts(low: dict, high: dict) -> dict:
    """How the short-channel mode moves the operating point (mV): the TIA output common mode, and the
    worst of the common modes at the inputs of taps 3 and 4, each with en_long low minus high."""
    def common_mode(point, pair):
        missing = [node for node in pair if node not in point]
        if missing:
            raise spice.SimulationError(f"operating point lacks {', '.join(missing)}")
        return (point[pair[0]] + point[pair[1]]) / 2

    tia = common_mode(low, ("tiap", "tian")) - common_mode(high, ("tiap", "tian"))
    taps = [common_mode(low, pair) - common_mode(high, pair) for pair in TAP_INPUT_NODES.values()]
    return {"tia_cm_shift_mv": tia * 1e3, "tap_input_cm_shift_mv": max(taps, key=abs) * 1e3}


def short_mode_figures(corner: spice.Corner, blocks: dict) -> None:
    """DR-8 at block level: the operating point with cells 3 and 4 powered down against enabled."""
    reset = reset_codes()
    log(f"[{corner.name}] operating point with en_long high, for the mode's shifts")
    high = spice.operating_point(corner, "chain_op_enabled", chain_circuit(corner, reset, blocks["channel"], 1))
    shifts = common_mode_shifts(blocks["point"], high)
    figure("short_tia_cm_shift_mv", shifts["tia_cm_shift_mv"])
    figure("short_tap_input_cm_shift_mv", shifts["tap_input_cm_shift_mv"])


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=list(SETUPS))
    parser.add_argument("--local", metavar="CORNER", help="run outside signoff at this corner")
    parser.add_argument("--save-data", type=Path, metavar="NPZ",
                        help="also write the corner's block figures for the model to this file")
    parser.add_argument("--plots", type=Path, default=os.environ.get("RXLANE_PLOTS"),
                        help="write the lane's plots into this folder (default: $RXLANE_PLOTS)")
    # signoff hands each command bench one core and already runs benches and corners side by side on
    # every core, so only a designer's run asks for more
    parser.add_argument("--jobs", type=int, default=1, help="most ngspice runs at once (default 1)")
    args = parser.parse_args()
    if args.local:
        corner = spice.Corner.local(args.local, ROOT / "build" / "work" / f"{args.bench}_{args.local}")
    else:
        corner = spice.Corner.from_signoff()

    # Only blocks prints the block figures. The lanes over the other channels print only their own
    # figures, and their plots would overwrite those of the 14 dB lane.
    channel, en_long = SETUPS[args.bench]
    plots = args.plots if args.bench in ("blocks", "lane") else None
    data, blocks = characterise(corner, channel, en_long, full=args.bench == "blocks", jobs=args.jobs)
    if args.save_data:
        data.save(args.save_data)
    if args.bench == "blocks":
        block_figures(data, blocks)
    if not en_long:
        short_mode_figures(corner, blocks)
    codes = trained(corner, data, blocks, plots)
    if args.bench == "blocks":
        return

    bits = sent_bits()
    log(f"[{corner.name}] transistor lane over {channel}, en_long {en_long}, {len(bits)} bits")
    wave = run_lane(corner, data, codes, bits, blocks["nodesets"], channel)
    lane_figures(corner, data, codes, wave, bits)
    if plots:
        from rxlane import plots as drawing
        drawing.tia_eye(wave, codes, bits, Path(plots) / "eye_tia.png", corner.name,
                        step_v=data.threshold_step_v)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
