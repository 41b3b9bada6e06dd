"""Bit order of the transistor demultiplexers, and known-answer cases for the clocking measurements."""

import numpy as np
import pytest

from rxlane import measure, spice
from rxlane.blocks import clocking

NS = 1e-9
PS = 1e-12


# transistor demultiplexers

FIRST_EDGE = 0.5 * NS
RESET_RELEASE = 0.2 * NS
SLICER_DELAY = 250 * PS
STOP = 15.8 * NS
LINE_BITS = measure.prbs7(2 * 16, seed=0x5B)


def edges(phase: str) -> np.ndarray:
    offset = 0.0 if phase == "ck0" else 0.5 * NS
    return FIRST_EDGE + offset + NS * np.arange(15)


def line_bit(phase: str, index: int) -> int:
    """Even line bits are decided at ck0 edges, odd ones at the ck180 edge after."""
    return int(LINE_BITS[2 * index + (phase == "ck180")])


def slicer_stand_in(name: str, phase: str, vdd: float) -> str:
    """A slicer output with real edges, changing SLICER_DELAY after each of its clock edges."""
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges(phase)):
        level = vdd * line_bit(phase, index)
        start = edge + SLICER_DELAY
        points += [(start - 15 * PS, points[-1][1]), (start + 15 * PS, level)]
    pwl = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
    return f"v{name} {name}s 0 pwl({pwl})\nr{name} {name}s {name} 200\n"


@pytest.fixture(scope="module")
def demux_run():
    corner = spice.Corner.local("tt", spice.ROOT / "build" / "work" / "demux4" / "tests",
                                cells=["clk_buf", "clk_div", "demux4"])
    vdd = corner.vdd
    body = f"""
vsupply vdd 0 {vdd}
vck0 ck0s 0 pulse(0 {vdd} {FIRST_EDGE - 15 * PS:.5e} 30p 30p 470p 1n)
rck0 ck0s ck0in 50
vck180 ck180s 0 pulse(0 {vdd} {FIRST_EDGE + 0.5 * NS - 15 * PS:.5e} 30p 30p 470p 1n)
rck180 ck180s ck180in 50
xbuf0 ck0in ck0 vdd 0 clk_buf
xbuf180 ck180in ck180 vdd 0 clk_buf
xwire0 ck0 0 cparasitic c=60f
xwire180 ck180 0 cparasitic c=60f
vrst rsts 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50 * PS:.4e} {vdd})
rrst rsts rst_n 1k
xdiv ck180 rst_n ck250 vdd 0 clk_div
xwire250 ck250 0 cparasitic c=30f
{slicer_stand_in("even", "ck0", vdd)}{slicer_stand_in("odd", "ck180", vdd)}
xeven even ck180 ck0 ck250 e0 e1 e2 e3 vdd 0 demux4
xodd odd ck0 ck0 ck250 o0 o1 o2 o3 vdd 0 demux4
.control
tran 10p {STOP:.4e}
wrdata words.txt v(ck250) v(ck180s) v(e0) v(e1) v(e2) v(e3) v(o0) v(o1) v(o2) v(o3)
.endc
"""
    folder = spice.run(corner, "demux_order", body)
    table = spice.read_table(folder / "words.txt", 20)
    time = table[:, 0]
    loads, rising = clocking.crossings(time, table[:, 1], vdd / 2)
    loads = loads[rising]
    reads = loads + clocking.WORD_READ_DELAY_S
    loads, reads = loads[reads < time[-1]], reads[reads < time[-1]]
    words = {}
    for stream, first in (("even", 5), ("odd", 13)):
        columns = [measure.logic_levels(measure.sample_at(time, table[:, first + 2 * bit], reads), vdd)
                   for bit in range(4)]
        words[stream] = np.column_stack(columns)
    ck180 = edges("ck180")
    sources = np.array([ck180[ck180 < load][-1] for load in loads])
    return {"sources": sources, "words": words}


def test_divider_loads_every_four_ns_from_reset(demux_run):
    assert np.allclose(demux_run["sources"], [2 * NS, 6 * NS, 10 * NS, 14 * NS], atol=1 * PS)


def test_words_follow_the_latency_table(demux_run):
    for load, even, odd in zip(demux_run["sources"][1:], demux_run["words"]["even"][1:],
                               demux_run["words"]["odd"][1:]):
        for q in range(4):
            even_index = int(round((load - (4.5 - q) * NS - FIRST_EDGE) / NS))
            odd_index = int(round((load - (5 - q) * NS - FIRST_EDGE - 0.5 * NS) / NS))
            assert even[q] == line_bit("ck0", even_index), f"even q{q} of the load at {load / NS:.1f} ns"
            assert odd[q] == line_bit("ck180", odd_index), f"odd q{q} of the load at {load / NS:.1f} ns"


def rebuild(words: dict, order, lags: dict) -> np.ndarray:
    """The line bits from both streams, aligned the way the lane bench aligns them."""
    even = measure.unpack_words(words["even"], order)
    odd = measure.unpack_words(words["odd"], order)
    trim = max(lags.values())
    even = even[trim - lags["even"]: len(even) - lags["even"]]
    odd = odd[trim - lags["odd"]: len(odd) - lags["odd"]]
    return measure.interleave(even, odd)


def line_window(demux_run) -> np.ndarray:
    """The line bits from the oldest even bit of the first full word on."""
    first = demux_run["sources"][1] - 4.5 * NS
    start = 2 * int(round((first - FIRST_EDGE) / NS))
    return LINE_BITS[start: start + 2 * 4 * (len(demux_run["sources"]) - 1) - 2]


def test_bit_order_rebuilds_the_line(demux_run):
    words = {stream: block[1:] for stream, block in demux_run["words"].items()}
    rebuilt = rebuild(words, clocking.BIT_ORDER, clocking.STREAM_LAG_BITS)
    assert np.array_equal(rebuilt, line_window(demux_run))


def test_reversed_order_does_not_rebuild_the_line(demux_run):
    words = {stream: block[1:] for stream, block in demux_run["words"].items()}
    rebuilt = rebuild(words, clocking.BIT_ORDER[::-1], clocking.STREAM_LAG_BITS)
    assert not np.array_equal(rebuilt, line_window(demux_run))


def test_swapped_stream_lags_do_not_rebuild_the_line(demux_run):
    words = {stream: block[1:] for stream, block in demux_run["words"].items()}
    swapped = {"even": clocking.STREAM_LAG_BITS["odd"], "odd": clocking.STREAM_LAG_BITS["even"]}
    rebuilt = rebuild(words, clocking.BIT_ORDER, swapped)
    assert not np.array_equal(rebuilt, line_window(demux_run)[:len(rebuilt)])


# crossings

def triangle():
    time = np.linspace(0, 4 * NS, 401)
    wave = np.interp(time, [0, 1 * NS, 3 * NS, 4 * NS], [0.0, 1.2, 0.0, 0.6])
    return time, wave


def test_crossings_of_a_triangle():
    times, rising = clocking.crossings(*triangle(), 0.3)
    assert np.allclose(times, [0.25 * NS, 2.5 * NS, 3.5 * NS], atol=0.01 * PS)
    assert list(rising) == [True, False, True]


def test_first_crossing_after_a_time_and_by_direction():
    time, wave = triangle()
    assert clocking.first_crossing(time, wave, 0.3, 1 * NS) == pytest.approx((2.5 * NS, 0))
    assert clocking.first_crossing(time, wave, 0.3, 1 * NS, rising=True) == pytest.approx((3.5 * NS, 1))


def test_first_crossing_fails_when_there_is_none():
    time, wave = triangle()
    with pytest.raises(spice.SimulationError):
        clocking.first_crossing(time, wave, 0.3, 1 * NS, 2 * NS)
    with pytest.raises(spice.SimulationError):
        clocking.first_crossing(time, wave, 1.5, 0)


@pytest.mark.parametrize("time, wave", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([]), np.array([])),
])
def test_crossings_reject_garbled_input(time, wave):
    with pytest.raises(ValueError):
        clocking.crossings(time, wave, 0.5)


# search

def test_search_finds_both_senses_of_threshold():
    calls = []

    def evaluate(points):
        calls.append(points)
        return {"early": [(t, t < 37.3 * PS) for t in points["early"]],
                "late": [(t, t > 212.1 * PS) for t in points["late"]]}

    found = clocking.search({"early": (0.0, 100 * PS), "late": (150 * PS, 400 * PS)},
                            {"early": True, "late": False}, evaluate, {"early": 3, "late": 2}, 4)
    assert found["early"] == pytest.approx(37.3 * PS, abs=100 * PS / 256 / 2)
    assert found["late"] == pytest.approx(212.1 * PS, abs=250 * PS / 81 / 2)
    assert len(calls) == 4
    assert [len(call["early"]) for call in calls] == [3] * 4


def test_search_uses_the_points_really_tried():
    # every point lands 2 ps late, as when the probes slow the clock edge
    def evaluate(points):
        return {"shifted": [(t + 2 * PS, t + 2 * PS < 60 * PS) for t in points["shifted"]]}

    found = clocking.search({"shifted": (0.0, 160 * PS)}, {"shifted": True}, evaluate, {"shifted": 3}, 4)
    assert found["shifted"] == pytest.approx(60 * PS, abs=1.5 * PS)


def test_search_fails_loudly_when_nothing_changes():
    def evaluate(points):
        return {"flat": [(t, True) for t in points["flat"]]}

    with pytest.raises(spice.SimulationError, match="never changes"):
        clocking.search({"flat": (0.0, 1.0)}, {"flat": True}, evaluate, {"flat": 3}, 3)


def test_search_fails_when_the_outcome_changes_back_and_forth():
    def evaluate(points):
        return {"twice": [(t, t < 0.3 or t > 0.6) for t in points["twice"]]}

    with pytest.raises(spice.SimulationError, match="back and forth"):
        clocking.search({"twice": (0.0, 1.0)}, {"twice": True}, evaluate, {"twice": 3}, 2, spread=0.1)


def test_search_accepts_a_small_disagreement_at_the_boundary():
    # the second run finds the boundary 2 ps below where the first run put it
    answers = [[(40 * PS, True), (52 * PS, True), (120 * PS, False)],
               [(50 * PS, False), (60 * PS, False), (70 * PS, False)]]

    def evaluate(points):
        calls.append(points)
        return {"spread": answers[len(calls) - 1]}

    calls = []
    found = clocking.search({"spread": (0.0, 160 * PS)}, {"spread": True}, evaluate, {"spread": 3}, 2,
                            spread=5 * PS)
    assert found["spread"] == pytest.approx(51 * PS)
    calls.clear()
    with pytest.raises(spice.SimulationError, match="back and forth"):
        clocking.search({"spread": (0.0, 160 * PS)}, {"spread": True}, evaluate, {"spread": 3}, 2, spread=1 * PS)


def test_search_rejects_bad_input():
    def evaluate(points):
        return {name: [(t, t < 0.5) for t in found] for name, found in points.items()}

    with pytest.raises(ValueError):
        clocking.search({"empty": (1.0, 1.0)}, {"empty": True}, evaluate, {"empty": 3}, 2)
    with pytest.raises(ValueError):
        clocking.search({"range": (0.0, 1.0)}, {}, evaluate, {"range": 3}, 2)
    with pytest.raises(ValueError):
        clocking.search({"range": (0.0, 1.0)}, {"range": True}, evaluate, {"range": 0}, 2)
    with pytest.raises(ValueError):
        clocking.search({"range": (0.0, 1.0)}, {"range": True}, lambda points: {"range": [(0.1, True)]},
                        {"range": 3}, 2)


# launch delays and margins

def square_wave(rise_delay: float, fall_delay: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """A flop output toggling at every launch edge, with different delays for each direction."""
    launches = 0.5 * NS + NS * np.arange(6)
    time = np.arange(0, 6.5 * NS, 1 * PS)
    wave = np.zeros_like(time)
    level = 0.0
    for k, launch in enumerate(launches):
        level = 1.2 if k % 2 == 0 else 0.0
        delay = rise_delay if level else fall_delay
        wave = np.where(time >= launch + delay, level, wave)
    return time, np.convolve(wave, np.ones(20) / 20, mode="same"), launches


def test_launch_delays_by_direction():
    time, wave, launches = square_wave(80 * PS, 130 * PS)
    delays = clocking.launch_delays(time, wave, 0.6, launches, 0.2 * NS)
    assert np.allclose(delays[1], 80 * PS, atol=2 * PS)
    assert np.allclose(delays[0], 130 * PS, atol=2 * PS)


def test_launch_delays_need_both_directions():
    time, wave, launches = square_wave(80 * PS, 130 * PS)
    with pytest.raises(spice.SimulationError):
        clocking.launch_delays(time, wave, 0.6, launches, 5.2 * NS)


WINDOW = {"setup": {1: 50 * PS, 0: 20 * PS}, "hold": {1: 40 * PS, 0: 60 * PS}}


def test_path_margins_take_the_worst_value():
    # value 0: arrives at -200 ps, leaves at 700 ps; value 1: arrives at -300 ps, leaves at 800 ps
    setup, hold = clocking.path_margins({1: np.array([200 * PS]), 0: np.array([300 * PS])}, 0.5 * NS, WINDOW)
    assert setup == pytest.approx(220 * PS)
    assert hold == pytest.approx(640 * PS)


def test_path_margins_take_the_worst_value_in_the_other_order():
    setup, hold = clocking.path_margins({1: np.array([300 * PS]), 0: np.array([200 * PS])}, 0.5 * NS, WINDOW)
    assert setup == pytest.approx(250 * PS)
    assert hold == pytest.approx(660 * PS)


def test_path_margins_use_the_slowest_arrival_and_fastest_departure():
    delays = {1: np.array([200 * PS, 260 * PS]), 0: np.array([300 * PS, 240 * PS])}
    setup, hold = clocking.path_margins(delays, 1 * NS, WINDOW)
    assert setup == pytest.approx(-(300 - 1000 - 20) * PS)
    assert hold == pytest.approx(200 * PS - 60 * PS)


def test_crossing_margins_reject_garbled_input():
    with pytest.raises(ValueError):
        clocking.crossing_margins(0.0, 2, 1 * NS, WINDOW)
    with pytest.raises(ValueError):
        clocking.crossing_margins(1 * NS, 1, 0.0, WINDOW)


def test_stream_decisions_with_opposite_pairs():
    ck0 = clocking.source_edges("ck0")
    assert [clocking.stream_decision(0, edge) for edge in ck0[:8]] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert [clocking.stream_decision(1, edge) for edge in ck0[:8]] == [0, 1, 0, 1, 1, 0, 1, 0]
    ck180 = clocking.source_edges("ck180")
    assert [clocking.stream_decision(3, edge) for edge in ck180[:3]] == [0, 1, 0]


def test_every_decision_differs_from_the_one_four_bits_later():
    edges = clocking.source_edges("ck180", 20 * NS)
    decisions = [clocking.stream_decision(2, edge) for edge in edges]
    assert all(decisions[k] != decisions[k + 4] for k in range(len(decisions) - 4))


def test_search_input_steps_and_returns():
    edges = clocking.SLICER_EDGES["ck0"]
    changes = clocking.search_input(0, [30 * PS, -20 * PS])
    new = clocking.INPUT_STEP if clocking.stream_decision(0, clocking.SEARCH_EDGE["ck0"]) else -clocking.INPUT_STEP
    assert changes[0][1] == pytest.approx(-new)
    expected = [(edges[0] + 30 * PS, new), (edges[0] + clocking.SLICER_RETURN, -new),
                (edges[1] - 20 * PS, new), (edges[1] + clocking.SLICER_RETURN, -new)]
    assert np.allclose(changes[1:], expected, rtol=0, atol=0.01 * PS)
    with pytest.raises(ValueError):
        clocking.search_input(0, [30 * PS])
    with pytest.raises(ValueError):
        clocking.search_input(0, [30 * PS, 0.6 * NS])


def test_bench_fails_without_its_cells(tmp_path):
    corner = spice.Corner.local("tt", tmp_path, cells=["clk_buf"])
    with pytest.raises(spice.SimulationError):
        clocking.simulate(corner, "missing_cells", clocking.SEARCH_STOP, None, [])


# demux4 output delays

def register_outputs(delays_ps: dict[str, list[float]]):
    """ck250 rising 380 ps after the ck180 edges at 2 and 6 ns, and outputs that change after each load."""
    time = np.arange(0, 8 * NS, 1 * PS)
    sources = [2 * NS, 6 * NS]

    def wave(instants):
        level = np.zeros_like(time)
        for k, instant in enumerate(instants):
            level = np.where(time >= instant, 1.2 * ((k + 1) % 2), level)
        return np.convolve(level, np.ones(10) / 10, mode="same")

    ck250 = wave(sorted([2.38 * NS, 4.38 * NS, 6.38 * NS]))
    outputs = {name: wave([source + delay * PS for source, delay in zip(sources, delays) if delay is not None])
               for name, delays in delays_ps.items()}
    return time, ck250, outputs


def test_clock_to_output_earliest_and_latest():
    time, ck250, outputs = register_outputs({"q0": [550, 560], "q1": [575, 540]})
    found = clocking.clock_to_output(time, ck250, outputs, 1.2)
    assert found["min"] == pytest.approx(540, abs=1)
    assert found["max"] == pytest.approx(575, abs=1)


def test_clock_to_output_in_the_other_order():
    time, ck250, outputs = register_outputs({"q0": [540, 575], "q1": [560, 550]})
    found = clocking.clock_to_output(time, ck250, outputs, 1.2)
    assert (found["min"], found["max"]) == pytest.approx((540, 575), abs=1)


def test_clock_to_output_fails_on_a_glitch_or_no_change():
    time, ck250, outputs = register_outputs({"q0": [550, 560]})
    glitch = outputs["q0"] - 1.2 * ((time > 2.7 * NS) & (time < 2.75 * NS))
    with pytest.raises(spice.SimulationError, match="crosses"):
        clocking.clock_to_output(time, ck250, {"q0": glitch}, 1.2)
    with pytest.raises(spice.SimulationError, match="no demux4 output"):
        clocking.clock_to_output(time, ck250, {"q0": np.zeros_like(time)}, 1.2)
    with pytest.raises(spice.SimulationError, match="never rises"):
        clocking.clock_to_output(time, np.zeros_like(time), outputs, 1.2)


def test_worst_margins_pick_each_side_in_both_orders():
    entries = [("s0", 300.0, 190.0), ("s1", 200.0, 500.0)]
    for order in (entries, entries[::-1]):
        assert clocking.worst_margins(order) == {"setup_ps": 200.0, "setup_node": "s1",
                                                 "hold_ps": 190.0, "hold_node": "s0"}
    with pytest.raises(ValueError):
        clocking.worst_margins([])
