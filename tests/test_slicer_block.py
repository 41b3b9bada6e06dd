import re

import numpy as np
import pytest

from rxlane.blocks import slicer

VDD = 1.2


# codes

def test_code_levels_positive():
    levels = slicer.code_levels(5, VDD)
    assert levels["s"] == 0
    assert [levels[f"m{bit}"] for bit in range(8)] == [VDD, 0, VDD, 0, 0, 0, 0, 0]


def test_code_levels_negative_full_scale():
    levels = slicer.code_levels(-255, VDD)
    assert levels["s"] == VDD
    assert all(levels[f"m{bit}"] == VDD for bit in range(8))


@pytest.mark.parametrize("code", [256, -256, 3.5, True, "7"])
def test_code_levels_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        slicer.code_levels(code, VDD)


# bisection

def test_bisect_finds_known_threshold():
    found = slicer.bisect(lambda v: v > 0.0123, -0.45, 0.45, 20)
    assert found == pytest.approx(0.0123, abs=1e-6)


def test_bisect_negative_threshold():
    found = slicer.bisect(lambda v: v > -0.2, -0.45, 0.45, 16)
    assert found == pytest.approx(-0.2, abs=2e-5)


def test_bisect_uses_a_fixed_count():
    calls = []
    slicer.bisect(lambda v: calls.append(v) or v > 0.1, -1, 1, 9)
    assert len(calls) == 9 + 2


def test_bisect_fails_on_inverted_decision():
    with pytest.raises(ValueError, match="low at the top"):
        slicer.bisect(lambda v: v < 0.01, -0.45, 0.45, 10)


def test_bisect_fails_when_decision_never_changes():
    with pytest.raises(ValueError):
        slicer.bisect(lambda v: True, -0.45, 0.45, 10)
    with pytest.raises(ValueError):
        slicer.bisect(lambda v: False, -0.45, 0.45, 10)


def test_bisect_fails_on_empty_range():
    with pytest.raises(ValueError):
        slicer.bisect(lambda v: v > 0, 0.2, -0.2, 10)


# step fit

def test_fit_step_known_slope():
    codes = [-200, 0, 200]
    slope, intercept = slicer.fit_step(codes, [1.05e-3 * c + 2e-3 for c in codes])
    assert slope == pytest.approx(1.05e-3, rel=1e-9)
    assert intercept == pytest.approx(2e-3, rel=1e-9)


def test_fit_step_order_and_sign():
    codes = [200, -100, 0, -200]
    slope, _ = slicer.fit_step(codes, [-0.8e-3 * c for c in codes])
    assert slope == pytest.approx(-0.8e-3, rel=1e-9)


@pytest.mark.parametrize("codes, values", [
    ([0, 0, 0], [0.0, 0.0, 0.0]),
    ([-200, 0, 200], [0.0, np.nan, 0.2]),
    ([-200, 200], [0.0]),
])
def test_fit_step_rejects_garbled_input(codes, values):
    with pytest.raises(ValueError):
        slicer.fit_step(codes, values)


# decisions

def _q_wave(levels, period=slicer.CLOCK_PERIOD):
    time = np.linspace(0, slicer.CLOCK_START + (len(levels) + 0.1) * period, 4001)
    q = np.zeros_like(time)
    for cycle, level in enumerate(levels):
        start = slicer.CLOCK_START + cycle * period + 0.3e-9
        q[time >= start] = VDD if level else 0.0
    return time, q


def test_decisions_read_each_cycle():
    time, q = _q_wave([1, 0, 1, 1])
    assert slicer.decisions(time, q, VDD).tolist() == [True, False, True, True]


def test_decisions_fail_on_a_mid_level():
    time, q = _q_wave([1, 1, 1, 1])
    q[time > 2.5e-9] = VDD / 2
    with pytest.raises(ValueError, match="logic level"):
        slicer.decisions(time, q, VDD)


def test_decisions_fail_on_a_short_wave():
    time, q = _q_wave([1, 1])
    with pytest.raises(ValueError, match="before the last decision"):
        slicer.decisions(time, q, VDD)


def test_majority_skips_the_first_cycle():
    assert slicer.majority([False, True, True, False]) is True
    assert slicer.majority([True, False, True, False]) is False
    with pytest.raises(ValueError):
        slicer.majority([True, True, False])


# resolution time

def _clock_and_q(delays, period=1e-9, step=1e-12):
    time = np.arange(0, len(delays) * period + 0.8e-9, step)
    clock = np.zeros_like(time)
    q = np.zeros_like(time)
    level = 0.0
    for cycle, delay in enumerate(delays):
        edge = 0.1e-9 + cycle * period
        clock[(time >= edge) & (time < edge + period / 2)] = VDD
        level = VDD - level
        q[time >= edge + delay] = level
    return time, clock, q


def test_edge_delays_known_answer():
    time, clock, q = _clock_and_q([300e-12, 300e-12, 300e-12])
    delays = slicer.edge_delays(time, clock, q, VDD)
    assert np.allclose(delays, 300e-12, atol=1.5e-12)


def test_edge_delays_worst_in_both_orders():
    for order in ([250e-12, 320e-12], [320e-12, 250e-12]):
        time, clock, q = _clock_and_q(order)
        assert slicer.edge_delays(time, clock, q, VDD).max() == pytest.approx(320e-12, abs=1.5e-12)


def test_edge_delays_count_rising_clock_edges_only():
    # q switches 100 ps after each falling edge, so 600 ps after each rising one
    time, clock, q = _clock_and_q([600e-12, 600e-12])
    assert np.allclose(slicer.edge_delays(time, clock, q, VDD), 600e-12, atol=1.5e-12)


def test_edge_delays_skip_edges_before_the_start():
    time, clock, q = _clock_and_q([300e-12, 200e-12, 200e-12])
    q[time < 0.9e-9] = VDD
    delays = slicer.edge_delays(time, clock, q, VDD, start_s=0.9e-9)
    assert np.allclose(delays, 200e-12, atol=1.5e-12)
    with pytest.raises(ValueError):
        slicer.edge_delays(time, clock, q, VDD)


def test_edge_delays_fail_without_a_decision():
    time, clock, q = _clock_and_q([300e-12, 300e-12])
    q[time > 1.0e-9] = q[np.searchsorted(time, 1.0e-9)]
    with pytest.raises(ValueError):
        slicer.edge_delays(time, clock, q, VDD)


# kickback and capacitance

def test_peak_deviation_in_both_orders():
    time = np.linspace(0, 3e-9, 3001)
    source = np.full_like(time, 0.65)
    for first, second in ((3e-3, -5e-3), (-5e-3, 3e-3)):
        node = source.copy()
        node[(time > 1.5e-9) & (time < 1.52e-9)] += first
        node[(time > 2.5e-9) & (time < 2.52e-9)] += second
        assert slicer.peak_deviation(time, node, source, 1e-9) == pytest.approx(5e-3)


def test_peak_deviation_ignores_the_start():
    time = np.linspace(0, 3e-9, 3001)
    source = np.zeros_like(time)
    node = np.where(time < 0.5e-9, 0.1, 0.002)
    assert slicer.peak_deviation(time, node, source, 1e-9) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        slicer.peak_deviation(time, node, source, 4e-9)


def test_capacitance_known_answer():
    current = -2 * np.pi * 1e9 * 10e-15
    assert slicer.capacitance(1e9, current) == pytest.approx(10e-15)


def test_capacitance_rejects_inductive_or_garbled():
    with pytest.raises(ValueError):
        slicer.capacitance(1e9, 2 * np.pi * 1e9 * 10e-15)
    with pytest.raises(ValueError):
        slicer.capacitance(1e9, float("nan"))
    with pytest.raises(ValueError):
        slicer.capacitance(0, -1e-6)


# stimulus

def _pwl_at(spec, instants):
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", spec).group(1).split()]
    return np.interp(instants, numbers[0::2], numbers[1::2])


def test_toggling_alternates_around_the_centre():
    positive, negative = slicer.toggling(0.65, 2e-3, 1e-3)
    instants = slicer.CLOCK_START + np.arange(slicer.CYCLES) * slicer.CLOCK_PERIOD
    difference = _pwl_at(positive, instants) - _pwl_at(negative, instants)
    expected = 2e-3 + 1e-3 * np.array([1, -1, 1, -1])[:slicer.CYCLES]
    assert np.allclose(difference, expected, atol=1e-9)
    common = (_pwl_at(positive, instants) + _pwl_at(negative, instants)) / 2
    assert np.allclose(common, 0.65)


# search window

def test_search_window_follows_the_code():
    low, high = slicer.search_window(200)
    assert (low, high) == pytest.approx((0.2 - 0.075, 0.2 + 0.075))
    assert slicer.search_window(-200) == pytest.approx((-0.275, -0.125))
    assert slicer.search_window(0) == pytest.approx((-0.025, 0.025))


# resolution

def test_resolution_known_worst_in_both_orders():
    for order in ([250e-12, 320e-12], [320e-12, 250e-12]):
        result = slicer.resolution(order)
        assert result["resolved"] is True
        assert result["worst_ps"] == pytest.approx(320)


def test_resolution_reports_a_missed_edge():
    result = slicer.resolution([250e-12, float("nan")])
    assert result["resolved"] is False
    assert np.isnan(result["worst_ps"])


@pytest.mark.parametrize("delays", [[], [[1e-12]], [-5e-12], [1.2e-9]])
def test_resolution_rejects_garbled_delays(delays):
    with pytest.raises(ValueError):
        slicer.resolution(delays)


def test_edge_delays_or_nan_marks_the_missed_edge():
    time, clock, q = _clock_and_q([300e-12, 200e-12, 250e-12])
    q[(time > 1.0e-9) & (time < 2.0e-9)] = q[np.searchsorted(time, 1.0e-9)]
    q[time >= 2.0e-9] = q[np.searchsorted(time, 1.0e-9)]
    q[time >= 2.1e-9 + 250e-12] = VDD - q[np.searchsorted(time, 1.0e-9)]
    delays = slicer.edge_delays_or_nan(time, clock, q, VDD, 0.0)
    assert delays[0] == pytest.approx(300e-12, abs=1.5e-12)
    assert np.isnan(delays[1])
    assert delays[2] == pytest.approx(250e-12, abs=1.5e-12)


def test_edge_delays_or_nan_fails_without_a_clock():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(ValueError):
        slicer.edge_delays_or_nan(time, np.zeros_like(time), np.zeros_like(time), VDD, 0.0)


def test_decisions_read_a_mid_level_by_its_side_when_not_strict():
    time, q = _q_wave([1, 1, 0, 1])
    q[(time > 2.5e-9) & (time < 3.3e-9)] = 0.45 * VDD
    assert slicer.decisions(time, q, VDD, strict=False).tolist() == [True, True, False, True]
    q[(time > 2.5e-9) & (time < 3.3e-9)] = 0.55 * VDD
    assert slicer.decisions(time, q, VDD, strict=False).tolist() == [True, True, True, True]


@pytest.fixture
def fake_searches(monkeypatch):
    """Thresholds of 1 mV a code with a 3 mV offset, and the timing runs counted."""
    calls = []
    monkeypatch.setattr(slicer, "threshold", lambda corner, code, cm: (code * 1e-3 + 3e-3, 0))
    monkeypatch.setattr(slicer, "dynamics", lambda *arguments: calls.append("dynamics") or {"resolve_ps": 250.0})
    monkeypatch.setattr(slicer, "input_capacitance",
                        lambda *arguments: calls.append("capacitance") or {"input_cap_ff": 12.0})
    return calls


def test_lean_characterisation_searches_the_thresholds_only(fake_searches):
    result = slicer.characterise(None, 0.63, full=False)
    assert result["threshold_step_mv"] == pytest.approx(1.0)
    assert result["offset_mv"] == pytest.approx(3.0)
    assert result["threshold_range_mv"] == pytest.approx([258.0, -252.0])
    assert "resolve_ps" not in result and "input_cap_ff" not in result
    assert fake_searches == []


def test_full_characterisation_adds_the_timing_and_load(fake_searches):
    result = slicer.characterise(None, 0.63)
    assert result["resolve_ps"] == 250.0 and result["input_cap_ff"] == 12.0
    assert fake_searches == ["dynamics", "capacitance"]
