"""Clock buffers, divider and demultiplexers: bit order, delays, timing margins and sampling delay.

Each demux4 loads a word on the ck250 rising edge that clk_div makes from a ck180 edge. Call the
bench source edge of that ck180 phase L. The word then holds the decisions made at these bench
source edges:

======  ==================================  ===================================
Output  Even stream (slicers 0, 1) at ck0   Odd stream (slicers 2, 3) at ck180
======  ==================================  ===================================
q0      L - 4.5 ns                          L - 5 ns
q1      L - 3.5 ns                          L - 4 ns
q2      L - 2.5 ns                          L - 3 ns
q3      L - 1.5 ns                          L - 2 ns
======  ==================================  ===================================

q0 holds the oldest bit, so ``BIT_ORDER`` is (0, 1, 2, 3) for every stream. An even decision is
retimed on ck180 and enters the shift register on the next ck0 edge, one ck0 cycle after it was
made. An odd decision is retimed on ck0, leaves the lockup latch when ck0 falls and shifts in on
the ck0 edge after, 1.5 ck0 cycles after it was made. On the line, odd q0 therefore comes first,
then even q0, odd q1 and so on. To pair every even bit with the odd bit that follows it, the odd
stream is read one bit ahead. That is what ``STREAM_LAG_BITS`` says, where a stream with lag m is
read from index max_lag - m. For example, in the word loaded from L = 10 ns, even q0 (decided at
5.5 ns) is followed on the line by odd q1 (decided at 6 ns).

The outputs change shortly after ck250 rises and hold for 4 ns, so reading them
``WORD_READ_DELAY_S`` after the ck250 rising edge is safe at every corner.
"""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Callable

import numpy as np

from rxlane import spice

BIT_ORDER = (0, 1, 2, 3)
STREAM_LAG_BITS = {"even": 1, "odd": 0}
WORD_READ_DELAY_S = 1e-9

PERIOD = 1e-9
CLOCK_EDGE = 30e-12
DATA_EDGE = 30e-12
INPUT_EDGE = 20e-12
FIRST_EDGE = 0.5e-9
RESET_RELEASE = 0.2e-9
PHASE_OFFSET = {"ck0": 0.0, "ck180": 0.5e-9}
# Against a 10 ps step limit, 20 ps moves the clock and output delays at tt by at most 1.8 ps and
# the searched windows and margins by at most 4.8 ps, near the searches' own resolution, since the
# truncation error control still shortens the steps at every clock and data edge.
STEP_LIMIT = 20e-12
# KLU gives every delay, window and margin of the default solver within 0.2 ps at tt, for about 15%
# less CPU time. Looser tolerances moved the searched windows by up to 2.3 ps and a 30 ps step limit
# by up to 5.3 ps, so the defaults are kept otherwise.
SOLVER_OPTIONS = "klu"

# Bench edges. The first run carries no probes. It runs to STOP with ordinary data and gives the
# clock figures at the late edges, the clock-to-output delay of every data node from STEADY on and
# the demux4 outputs after the ck250 loads from the ck180 edges at 2 and 6 ns. The search runs stop
# at SEARCH_STOP. Their probe flops use the second edge of each phase and the first ck250 edge, and
# each slicer is tried at both edges of its phase in SLICER_EDGES. No slicer is tried at the first
# edge of its phase, where a slicer that has never decided before samples about 6 ps late.
SEARCH_EDGE = {"ck0": 1.5e-9, "ck180": 2e-9, "ck250": 2e-9}
SLICER_EDGES = {"ck0": (1.5e-9, 2.5e-9), "ck180": (2e-9, 3e-9)}
LATE_EDGE = {"ck0": 5.5e-9, "ck180": 6e-9, "ck250": 6e-9}
STEADY = 2.8e-9
SEARCH_STOP = 3.95e-9
STOP = 8e-9
SETTLED = 0.9e-9
PUSHOUT = 1.1
REPEAT_LIMIT = 3e-12
SHIFT_LIMIT = 10e-12

# Bench loads, as in the lane netlist. The probes' clock inputs take the place of the same amount
# of wire. Their loads were set from the shift that the probes caused on each clock edge. At 0.9 fF
# for a flop's 0.3/0.6 um clock inverter, fourteen probes left ck250 5 ps late.
WIRE_FF = {"ck0": 30, "ck180": 30, "ck250": 20}
PROBE_PIN_FF = {"dff": 1.5, "retime": 0.55}
OUTPUT_FF = 5
SLICER_CLOCK_FF = 15
SOURCE_OHM = 50
DATA_OHM = 200
CODE_OHM = 1000
INPUT_OHM = 300
INPUT_CM = 0.65
# Slicer inputs, differential. Ordinary bits sit at half the 60 mVppd eye that the specification
# asks at the TIA output against the +-h1 thresholds, which is the least a slicer sees at its
# sampling instant in a working lane. A search step goes from -INPUT_STEP to +INPUT_STEP.
INPUT_DATA = 0.030
INPUT_STEP = 0.010
STAND_IN_DELAY = 150e-12

# Each stream repeats this pattern of decisions, inverted on the -h1 slicers. Every bit differs
# from the one four bits later, so every demux4 output changes at every load once the shift
# registers hold real decisions.
PATTERN = (1, 0, 1, 0, 0, 1, 0, 1)
STREAM_PHASE = {0: "ck0", 1: "ck0", 2: "ck180", 3: "ck180"}
STREAM_SIGN = {0: 1, 1: -1, 2: 1, 3: -1}
RETIME_PHASE = {"ck0": "ck180", "ck180": "ck0"}

# Search brackets, as offsets from the clock pin's edge. Over the three corners the flop windows
# fall between -10 and +140 ps of it and the sampling instants between -55 and -40 ps. Each search
# run tries three probe copies of every flop and each slicer at both its SLICER_EDGES, so three
# runs narrow the brackets to 3.9 ps and 4.1 ps.
FLOP_RANGE = (-80e-12, 170e-12)
SAMPLING_RANGE = (-110e-12, 0.0)
FLOP_POINTS = 3
SEARCH_RUNS = 3
# A slicer's decision depends a little on the one before it, and its second edge follows a search
# decision of either value, so the outcomes at its two edges may disagree by a few ps.
SPREAD = 6e-12
SLICER_RETURN = 0.5e-9


# edges and searches

def crossings(time: np.ndarray, wave: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times at which the wave crosses the level, linearly interpolated, and whether each is rising."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("time or wave holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def first_crossing(time, wave, level: float, after: float, before: float = np.inf,
                   rising: bool | None = None, what: str = "wave") -> tuple[float, int]:
    """The first crossing inside (after, before) and the level it goes to (1 high, 0 low)."""
    times, rises = crossings(time, wave, level)
    keep = (times > after) & (times < before)
    if rising is not None:
        keep &= rises == rising
    if not np.any(keep):
        edge = {None: "", True: "rising ", False: "falling "}[rising]
        raise spice.SimulationError(f"{what}: no {edge}crossing of {level:.3g} between "
                                    f"{after * 1e9:.3f} and {before * 1e9:.3f} ns")
    first = int(np.nonzero(keep)[0][0])
    return float(times[first]), int(rises[first])


def search(ranges: dict[str, tuple[float, float]], low_outcome: dict[str, bool],
           evaluate: Callable[[dict[str, list[float]]], dict[str, list[tuple[float, bool]]]],
           points: dict[str, int], runs: int, spread: float = 0.0) -> dict[str, float]:
    """Narrows every search at once and returns the middle of each final bracket.

    Each run asks evaluate for points[name] evenly spaced points inside every bracket. evaluate
    returns, for each point, the point that it really tried (which may lie a little off) and the
    outcome there. low_outcome is the outcome below the boundary. Outcomes may disagree over at
    most spread around the boundary, which then becomes the bracket. A wider disagreement, or a
    search that never shows both outcomes, raises.
    """
    if runs < 1:
        raise ValueError("at least one run is needed")
    for name, (low, high) in ranges.items():
        if not low < high:
            raise ValueError(f"{name}: empty range {low:g} to {high:g}")
        if name not in low_outcome or points.get(name, 0) < 1:
            raise ValueError(f"{name}: no outcome for the low end or no points")
    bracket = dict(ranges)
    tried = {name: [] for name in ranges}
    for _ in range(runs):
        trial = {name: [low + (high - low) * (k + 1) / (points[name] + 1) for k in range(points[name])]
                 for name, (low, high) in bracket.items()}
        results = evaluate(trial)
        for name in ranges:
            if len(results[name]) != points[name]:
                raise ValueError(f"{name}: {len(results[name])} outcomes for {points[name]} points")
            tried[name] += [(float(point), bool(outcome) == bool(low_outcome[name]))
                            for point, outcome in results[name]]
            low = max([point for point, is_low in tried[name] if is_low], default=ranges[name][0])
            high = min([point for point, is_low in tried[name] if not is_low], default=ranges[name][1])
            if low >= high:
                if low - high > spread:
                    found = ", ".join(f"{point * 1e12:.1f} ps {'low' if is_low else 'high'}"
                                      for point, is_low in sorted(tried[name]))
                    raise spice.SimulationError(f"{name}: the outcome changes back and forth ({found})")
                low, high = high, low
            bracket[name] = (low, high)
    for name in ranges:
        if len({is_low for _, is_low in tried[name]}) < 2:
            low, high = ranges[name]
            raise spice.SimulationError(f"{name}: the outcome never changes between {low * 1e12:.1f} and "
                                        f"{high * 1e12:.1f} ps, so the boundary lies outside the range")
    return {name: (low + high) / 2 for name, (low, high) in bracket.items()}


def crossing_margins(arrival: float, captured: int, leaves: float, window: dict) -> tuple[float, float]:
    """Setup and hold margins (s) of one captured value.

    arrival is when the data reaches the value captured, leaves when it next changes; window holds
    the latest data edge that is still captured ('setup') and the earliest change that no longer
    disturbs the capture ('hold'), both for each value.
    """
    if captured not in (0, 1):
        raise ValueError(f"captured value must be 0 or 1, got {captured!r}")
    if not leaves > arrival:
        raise ValueError(f"the data leaves ({leaves:g}) before it arrives ({arrival:g})")
    return window["setup"][captured] - arrival, leaves - window["hold"][captured]


# bench

# Every capturing flop in the lane has spare copies on its own clock nets: the shift flops on ck0,
# the retiming flops of the odd streams (ckr on ck0) and of the even ones (ckr on ck180), and the
# output flops on ck250.
GROUPS = {"ck0": ("ck0", "dff"), "ck0_retime": ("ck0", "retime"), "ck180_retime": ("ck180", "retime"),
          "ck250": ("ck250", "dff")}
# outcome of each search below its boundary
LOW_OUTCOME = {"setup": True, "hold": False, "slicer": True}


@dataclass(frozen=True)
class Probe:
    """A spare flop whose data edge is moved against the search edge of its clock net."""
    group: str
    value: int
    kind: str
    copy: int = 0

    @property
    def search(self) -> str:
        return f"{self.group}_{self.kind}_{self.value}"

    @property
    def name(self) -> str:
        return self.search if self.kind == "ref" else f"{self.search}_{self.copy}"

    @property
    def net(self) -> str:
        return GROUPS[self.group][0]


REFERENCES = [Probe(group, value, "ref") for group in GROUPS for value in (1, 0)]
SEARCHES = [f"{group}_{kind}_{value}" for group in GROUPS for value in (1, 0) for kind in ("setup", "hold")]


def search_probes(points: dict[str, list[float]]) -> list[tuple[Probe, float]]:
    """One probe a point of every flop search."""
    probes = []
    for group in GROUPS:
        for value in (1, 0):
            for kind in ("setup", "hold"):
                instants = points[f"{group}_{kind}_{value}"]
                probes += [(Probe(group, value, kind, k), instant) for k, instant in enumerate(instants)]
    return probes


def _pwl(initial: float, changes: list[tuple[float, float]], edge: float) -> str:
    points = [(0.0, initial)]
    level = initial
    for instant, value in sorted(changes):
        if value == level:
            continue
        points += [(instant - edge / 2, level), (instant + edge / 2, value)]
        level = value
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def source_edges(phase: str, stop: float = STOP) -> np.ndarray:
    return FIRST_EDGE + PHASE_OFFSET[phase] + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)


def stream_decision(stream: int, edge: float) -> int:
    """The decision of a stream's slicer at one of its source edges."""
    index = int(round((edge - FIRST_EDGE - PHASE_OFFSET[STREAM_PHASE[stream]]) / PERIOD))
    return int(PATTERN[index % len(PATTERN)] == (STREAM_SIGN[stream] > 0))


def ordinary_input(stream: int, stop: float, level: float = INPUT_DATA) -> list[tuple[float, float]]:
    """Differential input changes of one slicer, each bit starting 0.4 ns before its clock edge."""
    changes = [(edge - 0.4e-9, level if stream_decision(stream, edge) else -level)
               for edge in source_edges(STREAM_PHASE[stream], stop)]
    return [(-1.0, -changes[0][1])] + changes


def search_input(stream: int, offsets: list[float]) -> list[tuple[float, float]]:
    """Differential input changes of one slicer under search.

    The input steps to the stream's value at its search edge, offset from each edge in SLICER_EDGES,
    and steps back SLICER_RETURN after that edge, so every step starts from the same level.
    """
    edges = SLICER_EDGES[STREAM_PHASE[stream]]
    if len(offsets) != len(edges):
        raise ValueError(f"slicer {stream}: {len(offsets)} offsets for {len(edges)} edges")
    if any(not -SLICER_RETURN < offset < SLICER_RETURN for offset in offsets):
        raise ValueError(f"slicer {stream}: offsets must lie within {SLICER_RETURN * 1e12:.0f} ps of the edge")
    new = INPUT_STEP if stream_decision(stream, SEARCH_EDGE[STREAM_PHASE[stream]]) else -INPUT_STEP
    changes = [(-1.0, -new)]
    for edge, offset in zip(edges, offsets):
        changes += [(edge + offset, new), (edge + SLICER_RETURN, -new)]
    return changes


def _probe_data(probe: Probe, instant: float, vdd: float) -> str:
    early = SEARCH_EDGE[probe.net] - 0.6e-9
    value, other = (vdd, 0.0) if probe.value else (0.0, vdd)
    changes = {"ref": [(early, value)], "setup": [(instant, value)],
               "hold": [(early, value), (instant, other)]}[probe.kind]
    return _pwl(other, changes, DATA_EDGE)


def slicer_available() -> bool:
    return (spice.ROOT / "circuits" / "slicer.spice").exists()


def fixture(corner: spice.Corner, stop: float, inputs: dict[int, list[tuple[float, float]]] | None,
            probes: list[tuple[Probe, float]]) -> str:
    """Both clock phases with their lane loads, the divider, four demultiplexers and their slicers.

    inputs holds each slicer's differential input changes (the first sets the level before it). Without
    them, each demux4 input is driven by a stand-in edge STAND_IN_DELAY after its clock.
    """
    vdd = corner.vdd
    half = PERIOD / 2 - CLOCK_EDGE
    # A supply that feeds nothing leaves its node without a diagonal entry, where KLU cannot place a
    # nodeset, so the slicers' and probes' supplies come with them.
    supplies = ["vclk", "vdiv", "vdemux"] + ["vslice"] * (inputs is not None) + ["vprobe"] * bool(probes)
    lines = [f"v{name} {name} 0 {vdd}" for name in supplies]

    # bench clocks, with their 50% points on the source edges
    for phase in ("ck0", "ck180"):
        start = FIRST_EDGE + PHASE_OFFSET[phase] - CLOCK_EDGE / 2
        lines += [f"v{phase} {phase}s 0 pulse(0 {vdd} {start:.5e} {CLOCK_EDGE} {CLOCK_EDGE} {half:.5e} {PERIOD})",
                  f"r{phase} {phase}s {phase}in {SOURCE_OHM}",
                  f"xbuf{phase} {phase}in {phase} vclk 0 clk_buf"]
    lines += [f"vrst rsts 0 {_pwl(0, [(RESET_RELEASE, vdd)], 50e-12)}",
              f"rrst rsts rst_n {CODE_OHM}",
              "xdiv ck180 rst_n ck250 vdiv 0 clk_div"]
    for net, wire in WIRE_FF.items():
        pins = sum(PROBE_PIN_FF[GROUPS[probe.group][1]] for probe, _ in probes if probe.net == net)
        # three probe copies of each ck250 flop outweigh its wire by about 1 fF
        lines.append(f"xwire{net} {net} 0 cparasitic c={max(wire - pins, 0.1):g}f")

    # slicers or their stand-ins
    if inputs is not None:
        lines.append(f"vref ref 0 {INPUT_CM}")
    for stream in range(4):
        phase = STREAM_PHASE[stream]
        if inputs is not None:
            changes = inputs[stream]
            for side, sign in (("p", 1), ("n", -1)):
                levels = [(t, INPUT_CM + sign * v / 2) for t, v in changes]
                lines += [f"vin{side}{stream} in{side}{stream}s 0 {_pwl(levels[0][1], levels[1:], INPUT_EDGE)}",
                          f"rin{side}{stream} in{side}{stream}s in{side}{stream} {INPUT_OHM}",
                          f"rref{side}{stream} ref ref{side}{stream} {CODE_OHM}"]
            lines.append(f"xslice{stream} inp{stream} inn{stream} refp{stream} refn{stream} {phase} "
                         f"d{stream} db{stream} vslice 0 slicer")
        else:
            changes = [(edge + STAND_IN_DELAY, vdd * stream_decision(stream, edge))
                       for edge in source_edges(phase, stop)]
            initial = vdd - changes[0][1]
            lines += [f"vd{stream} d{stream}s 0 {_pwl(initial, changes, DATA_EDGE)}",
                      f"rd{stream} d{stream}s d{stream} {DATA_OHM}",
                      f"xslice{stream} {phase} 0 cparasitic c={SLICER_CLOCK_FF}f"]

    # demultiplexers
    for stream in range(4):
        retime = RETIME_PHASE[STREAM_PHASE[stream]]
        outputs = " ".join(f"q{stream}{bit}" for bit in range(4))
        lines.append(f"xdemux{stream} d{stream} {retime} ck0 ck250 {outputs} vdemux 0 demux4")
        lines += [f"xout{stream}{bit} q{stream}{bit} 0 cparasitic c={OUTPUT_FF}f" for bit in range(4)]

    # probes
    # The ck250 probes see their first clock edge in the search, so every probe starts from a
    # known output through an initial condition. The retiming probes hold their lockup latch
    # open, which keeps them off ck0 and lets their output follow the flop at once.
    for probe, instant in probes:
        clocks = f"{probe.net} 0 pq_{probe.name} vprobe 0 demux4_retime" if GROUPS[probe.group][1] == "retime" \
            else f"{probe.net} pq_{probe.name} vprobe 0 demux4_dff"
        lines += [f"vp_{probe.name} p_{probe.name}s 0 {_probe_data(probe, instant, vdd)}",
                  f"rp_{probe.name} p_{probe.name}s pd_{probe.name} {DATA_OHM}",
                  f"xp_{probe.name} pd_{probe.name} {clocks}",
                  f"xpl_{probe.name} pq_{probe.name} 0 cparasitic c=2f",
                  f".ic v(pq_{probe.name})={0.0 if probe.value else vdd}"]
    return "\n".join(lines) + "\n"


def vectors(probes: list[tuple[Probe, float]], operation: bool) -> list[str]:
    names = ["ck0s", "ck180s", "ck0", "ck180", "ck250"]
    names += [f"d{stream}" for stream in range(4)]
    if operation:
        names += [f"xdemux{stream}.{node}" for stream in range(4)
                  for node in ("r", "s0", "s1", "s2", "s3", "h1", "h2", "h3")]
        names += [f"q{stream}{bit}" for stream in range(4) for bit in range(4)]
    names += [f"pq_{probe.name}" for probe, _ in probes]
    currents = [f"i(v{name})" for name in ("vclk", "vdiv", "vdemux")] if operation else []
    return [f"v({name})" for name in names] + currents


def simulate(corner: spice.Corner, name: str, stop: float, inputs: dict | None,
             probes: list[tuple[Probe, float]], step: float = STEP_LIMIT, guess: str = "",
             options: str = SOLVER_OPTIONS) -> dict[str, np.ndarray]:
    operation = not probes
    wanted = vectors(probes, operation)
    body = fixture(corner, stop, inputs, probes) + guess + (f"\n.options {options}" if options else "") + f"""
.control
tran {step:.3e} {stop:.4e}
wrdata waves.txt {' '.join(wanted)}
.endc
"""
    folder = spice.run(corner, name, body)
    table = spice.read_table(folder / "waves.txt", 2 * len(wanted))
    waves = {"time": table[:, 0]}
    for k, vector in enumerate(wanted):
        waves[vector[2:-1] if vector.startswith("v(") else vector] = table[:, 2 * k + 1]
    return waves


# readings from one run

def level_at(waves: dict, node: str, instant: float) -> float:
    time = waves["time"]
    if not time[0] <= instant <= time[-1]:
        raise spice.SimulationError(f"{node}: {instant * 1e9:.3f} ns lies outside the run")
    return float(np.interp(instant, time, waves[node]))


def clock_pin_edge(waves: dict, net: str, edge: float, vdd: float) -> float:
    limit = 0.8e-9 if net == "ck250" else 0.3e-9
    return first_crossing(waves["time"], waves[net], vdd / 2, edge, edge + limit, rising=True, what=net)[0]


def reference_delays(waves: dict, vdd: float) -> dict[tuple[str, int], float]:
    """Clock-to-output delay (s) of each reference probe, whose data changed long before the edge."""
    delays = {}
    for probe in REFERENCES:
        edge = SEARCH_EDGE[probe.net]
        pin = clock_pin_edge(waves, probe.net, edge, vdd)
        settled = first_crossing(waves["time"], waves[f"pq_{probe.name}"], vdd / 2, pin, edge + SETTLED,
                                 rising=bool(probe.value), what=f"reference probe {probe.name}")[0]
        delays[probe.group, probe.value] = settled - pin
    return delays


def probe_outcomes(waves: dict, vdd: float, probes: list[tuple[Probe, float]],
                   references: dict[tuple[str, int], float]) -> dict[str, list[bool]]:
    """Whether each searched probe took its value within the pushout deadline and kept it.

    The deadline allows the flop 10% more clock-to-output delay than the reference probe.
    """
    outcomes = {}
    for probe, _ in probes:
        edge = SEARCH_EDGE[probe.net]
        pin = clock_pin_edge(waves, probe.net, edge, vdd)
        deadline = pin + PUSHOUT * references[probe.group, probe.value]
        node = f"pq_{probe.name}"
        levels = [level_at(waves, node, pin), level_at(waves, node, deadline), level_at(waves, node, edge + SETTLED)]
        expected = [not probe.value, probe.value, probe.value]
        outcomes.setdefault(probe.search, []).append(all((level > vdd / 2) == bool(want)
                                                         for level, want in zip(levels, expected)))
    return outcomes


def slicer_outcomes(waves: dict, vdd: float) -> dict[str, list[bool]]:
    """Whether each slicer took the value of its input step, at every edge in SLICER_EDGES."""
    outcomes = {}
    for stream in range(4):
        phase = STREAM_PHASE[stream]
        value = stream_decision(stream, SEARCH_EDGE[phase])
        outcomes[f"slicer{stream}"] = [(level_at(waves, f"d{stream}", edge + SETTLED) > vdd / 2) == bool(value)
                                       for edge in SLICER_EDGES[phase]]
    return outcomes


def pin_delays(waves: dict, vdd: float) -> dict[str, dict[float, float]]:
    """Delay (s) of each clock net from its source edge, at every edge that a search uses."""
    edges = {"ck0": {SEARCH_EDGE["ck0"], *SLICER_EDGES["ck0"]}, "ck180": {SEARCH_EDGE["ck180"], *SLICER_EDGES["ck180"]},
             "ck250": {SEARCH_EDGE["ck250"]}}
    return {net: {edge: clock_pin_edge(waves, net, edge, vdd) - edge for edge in sorted(found)}
            for net, found in edges.items()}


def repeat_error(waves: dict, vdd: float) -> float:
    """How far each clock net's delay at the search edges differs from that at its late edge (s)."""
    errors = []
    for net, delays in pin_delays(waves, vdd).items():
        late = clock_pin_edge(waves, net, LATE_EDGE[net], vdd) - LATE_EDGE[net]
        errors += [abs(delay - late) for delay in delays.values()]
    return max(errors)


def clock_to_output(time: np.ndarray, ck250: np.ndarray, outputs: dict[str, np.ndarray], vdd: float) -> dict:
    """Earliest and latest demux4 output crossing (ps) after each ck250 load, from the ck180 source
    edge that made the load, over every output that changes.

    An output that crosses more than once after one load raises, and so does a run in which no
    output changes.
    """
    loads, rising = crossings(time, ck250, vdd / 2)
    loads = loads[rising]
    if loads.size == 0:
        raise spice.SimulationError("ck250 never rises")
    edges = source_edges("ck180", time[-1])
    delays = []
    for k, load in enumerate(loads):
        earlier = edges[edges < load]
        if earlier.size == 0:
            raise spice.SimulationError(f"ck250 rises at {load * 1e9:.3f} ns before any ck180 edge")
        source = earlier[-1]
        until = loads[k + 1] if k + 1 < loads.size else time[-1]
        for name, wave in outputs.items():
            found, _ = crossings(time, wave, vdd / 2)
            found = found[(found > load) & (found < until)]
            if found.size > 1:
                raise spice.SimulationError(f"{name} crosses {found.size} times after the load at "
                                            f"{load * 1e9:.3f} ns")
            delays += [t - source for t in found]
    if not delays:
        raise spice.SimulationError("no demux4 output changes after a ck250 load")
    return {"min": min(delays) * 1e12, "max": max(delays) * 1e12}


def clock_figures(waves: dict, vdd: float) -> dict:
    """Buffer delays and 20-80% edges of both phases, and the divider's delay."""
    time = waves["time"]
    figures = {"rise_delay_ps": {}, "fall_delay_ps": {}, "rise_ps": {}, "fall_ps": {}}
    for phase in ("ck0", "ck180"):
        edge = LATE_EDGE[phase]
        for label, start, rising in (("rise", edge - 0.1e-9, True), ("fall", edge + 0.4e-9, False)):
            source = first_crossing(time, waves[f"{phase}s"], vdd / 2, start, start + 0.3e-9, rising, phase)[0]
            window = (source - 0.1e-9, source + 0.4e-9)
            buffered = first_crossing(time, waves[phase], vdd / 2, source, window[1], rising, phase)[0]
            low = first_crossing(time, waves[phase], 0.2 * vdd, *window, rising, phase)[0]
            high = first_crossing(time, waves[phase], 0.8 * vdd, *window, rising, phase)[0]
            figures[f"{label}_delay_ps"][phase] = (buffered - source) * 1e12
            figures[f"{label}_ps"][phase] = abs(high - low) * 1e12
    edge = LATE_EDGE["ck250"]
    source = first_crossing(time, waves["ck180s"], vdd / 2, edge - 0.1e-9, edge + 0.2e-9, True, "ck180")[0]
    figures["ck250_delay_ps"] = (clock_pin_edge(waves, "ck250", source, vdd) - source) * 1e12
    return figures


GROUP_PHASE = {"ck0": "ck0", "ck0_retime": "ck0", "ck180_retime": "ck180", "ck250": "ck180"}


def launch_delays(time, wave, level: float, launches: np.ndarray, after: float,
                  what: str = "wave") -> dict[int, np.ndarray]:
    """Delay of every crossing after a time from the launch edge before it, by the level reached."""
    times, rises = crossings(time, wave, level)
    keep = times > after
    times, rises = times[keep], rises[keep]
    launches = np.sort(np.asarray(launches, float))
    index = np.searchsorted(launches, times, side="right") - 1
    if np.any(index < 0):
        raise ValueError(f"{what}: a crossing comes before the first launch edge")
    delays = times - launches[index]
    result = {1: delays[rises], 0: delays[~rises]}
    for value, found in result.items():
        if found.size == 0:
            raise spice.SimulationError(f"{what}: no {'rising' if value else 'falling'} crossing "
                                        f"after {after * 1e9:.2f} ns")
    return result


def path_margins(delays: dict[int, np.ndarray], offset: float, window: dict) -> tuple[float, float]:
    """Worst setup and hold margins (s) of one path over both captured values.

    delays come from launch_delays, offset is how long the capture edge follows the launch edge,
    and window holds the search results relative to the capture edge.
    """
    setups, holds = [], []
    for value in (0, 1):
        arrival = -offset + float(np.max(delays[value]))
        leaves = -offset + PERIOD + float(np.min(delays[1 - value]))
        setup, hold = crossing_margins(arrival, value, leaves, window)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def stream_margins(waves: dict, vdd: float, window: dict, slicers: bool) -> dict:
    """The worst setup and hold margins (ps) of every crossing of every stream, and their nodes."""
    result = {}
    for stream in range(4):
        phase = STREAM_PHASE[stream]
        retime = RETIME_PHASE[phase]
        demux = f"xdemux{stream}"
        # r follows the ck180 source edge in both streams: through the open latch after the even
        # flop, or when ck0 falls and opens the odd stream's latch
        paths = [("retime_shift", f"{demux}.r", "ck180", "ck0")]
        paths += [("shift", f"{demux}.h{bit}", "ck0", "ck0") for bit in range(1, 4)]
        paths += [("shift_load", f"{demux}.s{bit}", "ck0", "ck250") for bit in range(4)]
        if slicers:
            paths.insert(0, ("slicer_retime", f"d{stream}", phase, f"{retime}_retime"))
        entries = {}
        for crossing, node, launch_phase, capture in paths:
            delays = launch_delays(waves["time"], waves[node], vdd / 2, source_edges(launch_phase), STEADY,
                                   what=node)
            offset = (PHASE_OFFSET[GROUP_PHASE[capture]] - PHASE_OFFSET[launch_phase]) % PERIOD or PERIOD
            setup, hold = path_margins(delays, offset, window[capture])
            entries.setdefault(crossing, []).append((node.split(".")[-1], setup * 1e12, hold * 1e12))
        result[stream] = {crossing: worst_margins(found) for crossing, found in entries.items()}
    return result


def worst_margins(entries: list[tuple[str, float, float]]) -> dict:
    """The smallest setup and the smallest hold margin over (node, setup, hold) entries, with their nodes."""
    if not entries:
        raise ValueError("no margins to compare")
    setup = min(entries, key=lambda entry: entry[1])
    hold = min(entries, key=lambda entry: entry[2])
    return {"setup_ps": setup[1], "setup_node": setup[0], "hold_ps": hold[2], "hold_node": hold[0]}


def supply_ua(waves: dict) -> dict[str, float]:
    """Mean supply currents over one ck250 period once the demultiplexers are full."""
    time = waves["time"]
    keep = (time >= 2.5e-9) & (time <= 6.5e-9)
    span = time[keep][-1] - time[keep][0]
    return {name: -float(np.trapezoid(waves[f"i(v{name})"][keep], time[keep]) / span * 1e6)
            for name in ("vclk", "vdiv", "vdemux")}


def search_state(corner: spice.Corner, slicers: bool, full: bool) -> list[str]:
    """Nodesets of the state that every search run starts from: for the first run, with the reference
    probes, and for the later ones.

    The state takes many gmin steps to find, so it is solved once. The sources hold their first
    levels until well after 0, so the state does not depend on where the searches put their points.
    It is solved at points of its own, which lets it run beside the first run.
    """
    probes = [(probe, 0.0) for probe in REFERENCES] if full else []
    if full:
        probes += search_probes({name: [SEARCH_EDGE[GROUPS[name.rsplit("_", 2)[0]][0]]] * FLOP_POINTS
                                 for name in SEARCHES})
    stimuli = {stream: search_input(stream, [0.0] * len(SLICER_EDGES[STREAM_PHASE[stream]]))
               for stream in range(4)} if slicers else None
    state = spice.operating_point(corner, "clocking_state", fixture(corner, SEARCH_STOP, stimuli, probes))
    later = {node: value for node, value in state.items() if "_ref_" not in node}
    return [spice.nodesets(state), spice.nodesets(later)]


def characterise(corner: spice.Corner, input_data_v: float = INPUT_DATA, step: float = STEP_LIMIT,
                 full: bool = True, options: str = SOLVER_OPTIONS, side_by_side: bool = True) -> dict:
    """Clock buffer delays, demultiplexer margins and output delays, the slicers' sampling delay and
    the supply current.

    Margins and delays are in ps. The ordinary bits at the slicer inputs are +-input_data_v. The
    default of 30 mV is half the 60 mVppd eye that the specification asks at the TIA output, the
    least a slicer sees in a lane that meets it. A smaller level slows the slicer and takes from
    the slicer_retime setup margin.

    The sampling delay runs from the bench source's 50% crossing to the instant at which a step of
    2 x INPUT_STEP at the slicer input flips the decision, averaged over both step directions. Flop
    windows and sampling instants are found against each search run's own clock edges, to within
    about 2 ps, and given against the first run's, which carry the lane's load.
    probe_clock_shift_ps is the most that the probes moved a clock edge. demux_clk_to_q_ps runs from
    the ck180 source edge that makes a ck250 load to each demux4 output crossing after that load.
    Without circuits/slicer.spice the figures that need it are None and named in 'not_measured'.

    With full False the search runs carry no flop probes. They find the sampling delay alone, and
    the flop windows and demultiplexer margins are None. options go to every transient. With
    side_by_side the search runs' starting state is solved beside the first run, two ngspice runs
    at once.
    """
    vdd = corner.vdd
    slicers = slicer_available()
    if not (full or slicers):
        raise spice.SimulationError("the sampling delay needs circuits/slicer.spice")
    flops = SEARCHES if full else []
    inputs = {stream: ordinary_input(stream, STOP, input_data_v) for stream in range(4)} if slicers else None
    if side_by_side:
        with ThreadPoolExecutor(max_workers=1) as pool:
            state = pool.submit(search_state, corner, slicers, full)
            operation = simulate(corner, "clocking_0", STOP, inputs, [], step, options=options)
            guess = state.result()
    else:
        operation = simulate(corner, "clocking_0", STOP, inputs, [], step, options=options)
        guess = search_state(corner, slicers, full)
    runs = [operation]
    repeat = repeat_error(operation, vdd)
    if repeat > REPEAT_LIMIT:
        raise spice.SimulationError(f"clock edges differ by {repeat * 1e12:.1f} ps between the search and "
                                    "late edges, so the margins would not add up")
    delays = pin_delays(operation, vdd)

    # Every search point is an offset from the clock pin's own edge. The probes and search steps
    # load the clock nets a little differently from the lane, so each run places its points from
    # the first run's clock edges and reports them against its own.
    ranges, low_outcome, nets = {}, {}, {}
    for name in flops:
        group, kind, _ = name.rsplit("_", 2)
        ranges[name], low_outcome[name], nets[name] = FLOP_RANGE, LOW_OUTCOME[kind], GROUPS[group][0]
    if slicers:
        for stream in range(4):
            name = f"slicer{stream}"
            ranges[name], low_outcome[name], nets[name] = SAMPLING_RANGE, LOW_OUTCOME["slicer"], STREAM_PHASE[stream]
    references = {}
    shifts = []

    def evaluate(points: dict[str, list[float]]) -> dict[str, list[tuple[float, bool]]]:
        first = len(runs) == 1
        probes = []
        if full:
            instants = {name: [SEARCH_EDGE[nets[name]] + delays[nets[name]][SEARCH_EDGE[nets[name]]] + offset
                               for offset in points[name]] for name in flops}
            probes = search_probes(instants)
            if first:
                probes = [(probe, 0.0) for probe in REFERENCES] + probes
        stimuli = None
        if slicers:
            stimuli = {}
            for stream in range(4):
                phase = STREAM_PHASE[stream]
                stimuli[stream] = search_input(stream, [delays[phase][edge] + offset for edge, offset in
                                                        zip(SLICER_EDGES[phase], points[f"slicer{stream}"])])
        waves = simulate(corner, f"clocking_{len(runs)}", SEARCH_STOP, stimuli, probes, step,
                         guess[0 if first else 1], options)
        runs.append(waves)

        own = pin_delays(waves, vdd)
        shift = {net: {edge: own[net][edge] - delays[net][edge] for edge in by_edge} for net, by_edge in own.items()}
        shifts.extend(abs(value) for by_edge in shift.values() for value in by_edge.values())
        if max(shifts) > SHIFT_LIMIT:
            raise spice.SimulationError(f"the probes move a clock edge by {max(shifts) * 1e12:.1f} ps")
        if full and first:
            references.update(reference_delays(waves, vdd))
        outcomes = probe_outcomes(waves, vdd, [entry for entry in probes if entry[0].kind != "ref"], references)
        if slicers:
            outcomes |= slicer_outcomes(waves, vdd)
        tried = {}
        for name, offsets in points.items():
            net = nets[name]
            edges = SLICER_EDGES[net] if name.startswith("slicer") else [SEARCH_EDGE[net]] * len(offsets)
            tried[name] = [(offset - shift[net][edge], outcome)
                           for offset, edge, outcome in zip(offsets, edges, outcomes[name])]
        return tried

    points = {name: len(SLICER_EDGES[nets[name]]) if name.startswith("slicer") else FLOP_POINTS for name in ranges}
    found = search(ranges, low_outcome, evaluate, points, SEARCH_RUNS, SPREAD)
    found = {name: offset + delays[nets[name]][SEARCH_EDGE[nets[name]]] for name, offset in found.items()}
    clocks = clock_figures(operation, vdd)
    currents = supply_ua(operation)
    outputs = {f"q{stream}{bit}": operation[f"q{stream}{bit}"] for stream in range(4) for bit in range(4)}
    result = {
        "clk_buf_delay_ps": clocks["rise_delay_ps"],
        "clk_buf_fall_delay_ps": clocks["fall_delay_ps"],
        "clk_rise_ps": clocks["rise_ps"],
        "clk_fall_ps": clocks["fall_ps"],
        "clk_skew_ps": clocks["rise_delay_ps"]["ck180"] - clocks["rise_delay_ps"]["ck0"],
        "ck250_delay_ps": clocks["ck250_delay_ps"],
        "demux_clk_to_q_ps": clock_to_output(operation["time"], operation["ck250"], outputs, vdd),
        "flop_window_ps": None,
        "streams": None,
        "supply_detail_ua": {"clk_buf": currents["vclk"], "clk_div": currents["vdiv"],
                             "demux4": currents["vdemux"]},
        "supply_ua": sum(currents.values()),
        "input_data_mv": input_data_v * 1e3,
        "probe_clock_shift_ps": max(shifts) * 1e12,
        "runs": len(runs),
        "sampling_delay_ps": None,
        "demux_margin_ps": None,
        "not_measured": [],
    }
    if full:
        window = {group: {kind: {v: found[f"{group}_{kind}_{v}"] for v in (0, 1)} for kind in ("setup", "hold")}
                  for group in GROUPS}
        margins = stream_margins(operation, vdd, window, slicers)
        smallest = min(min(m["setup_ps"], m["hold_ps"]) for stream in margins.values() for m in stream.values())
        result["flop_window_ps"] = {group: {kind: {v: t * 1e12 for v, t in sides.items()}
                                            for kind, sides in kinds.items()} for group, kinds in window.items()}
        result["streams"] = margins
    else:
        result["not_measured"].append("flop windows and demultiplexer margins: searched only with full")
    if slicers:
        detail = {stream: found[f"slicer{stream}"] * 1e12 for stream in range(4)}
        result["sampling_detail_ps"] = detail
        result["sampling_delay_ps"] = {"ck0": (detail[0] + detail[1]) / 2, "ck180": (detail[2] + detail[3]) / 2}
        if full:
            result["demux_margin_ps"] = smallest
    else:
        result["demux_margin_without_slicers_ps"] = smallest
        result["not_measured"] += ["sampling_delay_ps: circuits/slicer.spice is missing",
                                   "slicer_retime margins: circuits/slicer.spice is missing"]
    return result


def main() -> None:
    parser = argparse.ArgumentParser(description="clocking and demultiplexer figures at one corner")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--input-mv", type=float, default=INPUT_DATA * 1e3,
                        help="ordinary slicer input bits, +- this many mV differential")
    args = parser.parse_args()
    cells = ["clk_buf", "clk_div", "demux4"] + (["slicer"] if slicer_available() else [])
    corner = spice.Corner.local(args.corner, spice.ROOT / "build" / "work" / "clocking" / args.corner, cells=cells)
    print(json.dumps(characterise(corner, input_data_v=args.input_mv * 1e-3), indent=1))


if __name__ == "__main__":
    main()
