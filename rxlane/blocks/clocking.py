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

import json
import sys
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

# Bench edges of the measurements. The searches (probe flops and slicer steps) use the second edge
# of each phase and the first ck250 edge, which clk_div makes from the ck180 edge at 2 ns, so their
# runs can stop at SEARCH_STOP. The first run, at the low end of every search, goes on to STOP and
# gives the clock-to-output delays of every data node from STEADY on, and the clock figures at the
# late edges.
SEARCH_EDGE = {"ck0": 1.5e-9, "ck180": 2e-9, "ck250": 2e-9}
LATE_EDGE = {"ck0": 5.5e-9, "ck180": 6e-9, "ck250": 6e-9}
STEADY = 2.8e-9
SEARCH_STOP = 3e-9
STOP = 8e-9
SETTLED = 0.9e-9
PUSHOUT = 1.1

# Bench loads, as in the lane netlist. The probes' clock inputs (a 0.3/0.6 um inverter in a flop,
# a 0.15/0.3 um one in a retiming flop, near 1 fF per um of gate) take the place of the same amount
# of wire, so the clock nets carry the lane's load.
WIRE_FF = {"ck0": 30, "ck180": 30, "ck250": 20}
PROBE_PIN_FF = {"dff": 0.9, "retime": 0.45}
OUTPUT_FF = 5
SLICER_CLOCK_FF = 15
SOURCE_OHM = 50
DATA_OHM = 200
CODE_OHM = 1000
INPUT_OHM = 300
INPUT_CM = 0.65
# Slicer inputs, differential: half the 60 mVppd eye that the specification asks at the TIA output
# for ordinary bits, and a 20 mV step around the threshold at each search edge.
INPUT_DATA = 0.030
INPUT_STEP = 0.010
STAND_IN_DELAY = 150e-12

STREAM_PHASE = {0: "ck0", 1: "ck0", 2: "ck180", 3: "ck180"}
STREAM_SIGN = {0: 1, 1: -1, 2: 1, 3: -1}
RETIME_PHASE = {"ck0": "ck180", "ck180": "ck0"}
SEARCH_RANGE = {"ck0": (-250e-12, 350e-12), "ck180": (-250e-12, 350e-12), "ck250": (-100e-12, 700e-12)}
SAMPLING_RANGE = (-250e-12, 350e-12)
BISECTION_STEPS = 8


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


def bisect(ranges: dict[str, tuple[float, float]], evaluate: Callable[[dict[str, float]], dict[str, bool]],
           steps: int) -> dict[str, float]:
    """Bisects every search at once; evaluate runs all searches at the given points.

    Each search must give different outcomes at the two ends of its range, else it raises.
    """
    if steps < 1:
        raise ValueError("at least one bisection step is needed")
    for name, (low, high) in ranges.items():
        if not low < high:
            raise ValueError(f"{name}: empty range {low:g} to {high:g}")
    low = {name: bounds[0] for name, bounds in ranges.items()}
    high = {name: bounds[1] for name, bounds in ranges.items()}
    at_low, at_high = evaluate(low), evaluate(high)
    for name in ranges:
        if bool(at_low[name]) == bool(at_high[name]):
            raise spice.SimulationError(
                f"{name}: the outcome is {bool(at_low[name])} at both ends of "
                f"{low[name] * 1e12:.1f} to {high[name] * 1e12:.1f} ps, so it never changes")
    for _ in range(steps):
        middle = {name: (low[name] + high[name]) / 2 for name in ranges}
        outcome = evaluate(middle)
        for name in ranges:
            if bool(outcome[name]) == bool(at_low[name]):
                low[name] = middle[name]
            else:
                high[name] = middle[name]
    return {name: (low[name] + high[name]) / 2 for name in ranges}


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

# Every capturing flop in the lane has a spare copy on its own clock nets: the shift flops on ck0,
# the retiming flops of the odd streams (ckr on ck0) and of the even ones (ckr on ck180), and the
# output flops on ck250.
GROUPS = {"ck0": ("ck0", "dff"), "ck0_retime": ("ck0", "retime"), "ck180_retime": ("ck180", "retime"),
          "ck250": ("ck250", "dff")}


@dataclass(frozen=True)
class Probe:
    """A spare flop whose data edge is moved against the search edge of its clock net."""
    group: str
    value: int
    kind: str

    @property
    def name(self) -> str:
        return f"{self.group}_{self.kind}_{self.value}"

    @property
    def net(self) -> str:
        return GROUPS[self.group][0]


PROBES = [Probe(group, value, kind) for group in GROUPS for value in (1, 0) for kind in ("ref", "setup", "hold")]
SEARCHED = [probe for probe in PROBES if probe.kind != "ref"]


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
    """The alternating decision of a stream's slicer at one of its source edges."""
    index = int(round((edge - FIRST_EDGE - PHASE_OFFSET[STREAM_PHASE[stream]]) / PERIOD))
    return int((index % 2 == 0) == (STREAM_SIGN[stream] > 0))


def _slicer_input(stream: int, step_at: float, stop: float) -> list[tuple[float, float]]:
    """Differential input changes of one slicer; each bit starts 0.4 ns before its clock edge.

    The bit at the search edge starts at step_at, and it and the bit before it are small steps.
    """
    phase = STREAM_PHASE[stream]
    changes = []
    for edge in source_edges(phase, stop):
        searched = abs(edge - SEARCH_EDGE[phase]) < 1e-12
        small = searched or abs(edge + PERIOD - SEARCH_EDGE[phase]) < 1e-12
        level = INPUT_STEP if small else INPUT_DATA
        changes.append((step_at if searched else edge - 0.4e-9, level if stream_decision(stream, edge) else -level))
    return changes


def _probe_data(probe: Probe, instant: float, vdd: float) -> str:
    early = SEARCH_EDGE[probe.net] - 0.6e-9
    value, other = (vdd, 0.0) if probe.value else (0.0, vdd)
    changes = {"ref": [(early, value)], "setup": [(instant, value)],
               "hold": [(early, value), (instant, other)]}[probe.kind]
    return _pwl(other, changes, DATA_EDGE)


def slicer_available() -> bool:
    return (spice.ROOT / "circuits" / "slicer.spice").exists()


def fixture(corner: spice.Corner, points: dict[str, float], slicers: bool, stop: float) -> str:
    """Both clock phases with their lane loads, the divider, four demultiplexers and their slicers.

    Without slicers, each demux4 input is driven by a stand-in edge STAND_IN_DELAY after its clock.
    """
    vdd = corner.vdd
    half = PERIOD / 2 - CLOCK_EDGE
    lines = [f"v{name} {name} 0 {vdd}" for name in ("vclk", "vdiv", "vdemux", "vslice", "vprobe")]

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
        pins = sum(PROBE_PIN_FF[GROUPS[probe.group][1]] for probe in PROBES if probe.net == net)
        lines.append(f"xwire{net} {net} 0 cparasitic c={wire - pins:g}f")

    # slicers or their stand-ins
    if slicers:
        lines.append(f"vref ref 0 {INPUT_CM}")
    for stream in range(4):
        phase = STREAM_PHASE[stream]
        if slicers:
            changes = _slicer_input(stream, points[f"slicer{stream}"], stop)
            for side, sign in (("p", 1), ("n", -1)):
                levels = [(t, INPUT_CM + sign * v / 2) for t, v in changes]
                initial = INPUT_CM - sign * changes[0][1] / 2
                lines += [f"vin{side}{stream} in{side}{stream}s 0 {_pwl(initial, levels, INPUT_EDGE)}",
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
    for probe in PROBES:
        clocks = f"{probe.net} 0 pq_{probe.name} vprobe 0 demux4_retime" if GROUPS[probe.group][1] == "retime" \
            else f"{probe.net} pq_{probe.name} vprobe 0 demux4_dff"
        lines += [f"vp_{probe.name} p_{probe.name}s 0 {_probe_data(probe, points.get(probe.name, 0.0), vdd)}",
                  f"rp_{probe.name} p_{probe.name}s pd_{probe.name} {DATA_OHM}",
                  f"xp_{probe.name} pd_{probe.name} {clocks}",
                  f"xpl_{probe.name} pq_{probe.name} 0 cparasitic c=2f",
                  f".ic v(pq_{probe.name})={0.0 if probe.value else vdd}"]
    return "\n".join(lines) + "\n"


def vectors() -> list[str]:
    names = ["ck0s", "ck180s", "ck0", "ck180", "ck250"]
    names += [f"d{stream}" for stream in range(4)]
    names += [f"xdemux{stream}.{node}" for stream in range(4)
              for node in ("r", "s0", "s1", "s2", "s3", "h1", "h2", "h3")]
    names += [f"pq_{probe.name}" for probe in PROBES]
    return [f"v({name})" for name in names] + [f"i(v{name})" for name in ("vclk", "vdiv", "vdemux")]


def simulate(corner: spice.Corner, name: str, points: dict[str, float], slicers: bool,
             stop: float) -> dict[str, np.ndarray]:
    wanted = vectors()
    # A 10 ps step limit moves the clock delays by less than 0.5 ps against a 2 ps limit.
    body = fixture(corner, points, slicers, stop) + f"""
.control
tran 10p {stop:.4e}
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


def probe_outcomes(waves: dict, vdd: float) -> dict[str, bool]:
    """Whether each searched probe took its value within the pushout deadline and kept it.

    The deadline allows the flop 10% more clock-to-output delay than the reference probe, whose
    data changed long before the edge.
    """
    outcomes = {}
    for group, (net, _) in GROUPS.items():
        edge = SEARCH_EDGE[net]
        pin = clock_pin_edge(waves, net, edge, vdd)
        for value in (1, 0):
            settled = first_crossing(waves["time"], waves[f"pq_{group}_ref_{value}"], vdd / 2, pin,
                                     edge + SETTLED, rising=bool(value), what=f"reference probe {group}")[0]
            deadline = pin + PUSHOUT * (settled - pin)
            for kind in ("setup", "hold"):
                node = f"pq_{group}_{kind}_{value}"
                levels = [level_at(waves, node, pin), level_at(waves, node, deadline),
                          level_at(waves, node, edge + SETTLED)]
                expected = [not value, value, value]
                outcomes[f"{group}_{kind}_{value}"] = all((level > vdd / 2) == bool(want)
                                                          for level, want in zip(levels, expected))
    return outcomes


def slicer_outcomes(waves: dict, vdd: float) -> dict[str, bool]:
    """Whether each slicer took the new value of its input step at the search edge."""
    outcomes = {}
    for stream in range(4):
        edge = SEARCH_EDGE[STREAM_PHASE[stream]]
        level = level_at(waves, f"d{stream}", edge + SETTLED)
        outcomes[f"slicer{stream}"] = (level > vdd / 2) == bool(stream_decision(stream, edge))
    return outcomes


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


def repeat_error(waves: dict, vdd: float) -> float:
    """How far each clock net's delay at its search edge differs from that at its late edge (s)."""
    errors = []
    for net in ("ck0", "ck180", "ck250"):
        early = clock_pin_edge(waves, net, SEARCH_EDGE[net], vdd) - SEARCH_EDGE[net]
        late = clock_pin_edge(waves, net, LATE_EDGE[net], vdd) - LATE_EDGE[net]
        errors.append(abs(late - early))
    return max(errors)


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


def characterise(corner: spice.Corner) -> dict:
    """Clock buffer delays, demultiplexer margins, the slicers' sampling delay and the supply current.

    Margins and delays are in ps. The sampling delay runs from the bench source's 50% crossing to
    the instant at which a step of 2 x INPUT_STEP at the slicer input flips the decision, averaged
    over both step directions. Without circuits/slicer.spice the figures that need it are None and
    named in 'not_measured'.
    """
    slicers = slicer_available()
    ranges = {}
    for probe in SEARCHED:
        low, high = SEARCH_RANGE[probe.net]
        ranges[probe.name] = (SEARCH_EDGE[probe.net] + low, SEARCH_EDGE[probe.net] + high)
    if slicers:
        for stream in range(4):
            edge = SEARCH_EDGE[STREAM_PHASE[stream]]
            ranges[f"slicer{stream}"] = (edge + SAMPLING_RANGE[0], edge + SAMPLING_RANGE[1])

    runs = []

    def evaluate(points: dict[str, float]) -> dict[str, bool]:
        stop = STOP if not runs else SEARCH_STOP
        waves = simulate(corner, f"clocking_{len(runs)}", points, slicers, stop)
        runs.append(waves)
        outcomes = probe_outcomes(waves, corner.vdd)
        if slicers:
            outcomes |= slicer_outcomes(waves, corner.vdd)
        return outcomes

    found = bisect(ranges, evaluate, BISECTION_STEPS)
    operation = runs[0]
    repeat = repeat_error(operation, corner.vdd)
    if repeat > 3e-12:
        raise spice.SimulationError(f"clock edges differ by {repeat * 1e12:.1f} ps between the search and "
                                    "late edges, so the margins would not add up")

    window = {group: {kind: {v: found[f"{group}_{kind}_{v}"] - SEARCH_EDGE[net] for v in (0, 1)}
                      for kind in ("setup", "hold")} for group, (net, _) in GROUPS.items()}
    margins = stream_margins(operation, corner.vdd, window, slicers)
    clocks = clock_figures(operation, corner.vdd)
    currents = supply_ua(operation)
    smallest = min(min(m["setup_ps"], m["hold_ps"]) for stream in margins.values() for m in stream.values())
    result = {
        "clk_buf_delay_ps": clocks["rise_delay_ps"],
        "clk_buf_fall_delay_ps": clocks["fall_delay_ps"],
        "clk_rise_ps": clocks["rise_ps"],
        "clk_fall_ps": clocks["fall_ps"],
        "clk_skew_ps": clocks["rise_delay_ps"]["ck180"] - clocks["rise_delay_ps"]["ck0"],
        "ck250_delay_ps": clocks["ck250_delay_ps"],
        "flop_window_ps": {group: {kind: {v: t * 1e12 for v, t in sides.items()} for kind, sides in kinds.items()}
                           for group, kinds in window.items()},
        "streams": margins,
        "supply_detail_ua": {"clk_buf": currents["vclk"], "clk_div": currents["vdiv"],
                             "demux4": currents["vdemux"]},
        "supply_ua": sum(currents.values()),
        "runs": len(runs),
        "not_measured": [],
    }
    if slicers:
        detail = {stream: (found[f"slicer{stream}"] - SEARCH_EDGE[STREAM_PHASE[stream]]) * 1e12
                  for stream in range(4)}
        result["sampling_detail_ps"] = detail
        result["sampling_delay_ps"] = {"ck0": (detail[0] + detail[1]) / 2, "ck180": (detail[2] + detail[3]) / 2}
        result["demux_margin_ps"] = smallest
    else:
        result["sampling_delay_ps"] = None
        result["demux_margin_ps"] = None
        result["demux_margin_without_slicers_ps"] = smallest
        result["not_measured"] = ["sampling_delay_ps: circuits/slicer.spice is missing",
                                  "slicer_retime margins: circuits/slicer.spice is missing"]
    return result


def main() -> None:
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    cells = ["clk_buf", "clk_div", "demux4"] + (["slicer"] if slicer_available() else [])
    corner = spice.Corner.local(name, spice.ROOT / "build" / "work" / "clocking" / name, cells=cells)
    print(json.dumps(characterise(corner), indent=1))


if __name__ == "__main__":
    main()
