"""Known-answer cases for the summer measurement helpers."""

import numpy as np
import pytest

from rxlane import spice
from rxlane.blocks import summer


def table(gains):
    """A wrdata table as the bench writes it: output then input, each as (scale, re, im)."""
    gains = np.asarray(gains, complex)
    source = np.full(gains.shape, 1.0 + 0.0j)
    scale = np.full(gains.shape, summer.WEIGHT_FREQ)
    return np.column_stack([scale, gains.real, gains.imag, scale, source.real, source.imag])


# code levels

def test_code_levels_known_answers():
    assert summer.code_levels(0) == [0, 0, 0, 0, 0, 0]
    assert summer.code_levels(24) == [0, 1, 1, 0, 0, 0]
    assert summer.code_levels(-5) == [1, 0, 0, 1, 0, 1]
    assert summer.code_levels(31) == [0, 1, 1, 1, 1, 1]
    assert summer.code_levels(-31) == [1, 1, 1, 1, 1, 1]


def test_code_levels_sign_is_not_twos_complement():
    # -1 is sign 1 with magnitude 1, never 111111
    assert summer.code_levels(-1) == [1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [32, -32, 100, 2.5, "3", True, None])
def test_code_levels_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        summer.code_levels(code)


def test_code_alters_drive_vdd_levels():
    lines = summer.code_alters([-3, 0, 0, 0, 0], 1.2)
    assert "alter vc0s dc = 1.2" in lines
    assert "alter vc0m1 dc = 1.2" in lines
    assert "alter vc0m0 dc = 1.2" in lines
    assert "alter vc0m4 dc = 0.0" in lines
    assert len(lines) == 30


# tap weights

def test_weights_order_is_code_then_tap():
    codes = summer.CODES
    gains = [0.05 * code + 0.001 * tap for code in codes for tap in range(summer.TAPS)]
    weights = summer.weights_from(table(gains))
    assert weights.shape == (5, 63)
    assert weights[0, 0] == pytest.approx(-1.55)
    assert weights[3, 62] == pytest.approx(1.553)
    assert weights[1, 31] == pytest.approx(0.001)


def test_weights_keep_the_sign():
    gains = [-0.05 * code for code in summer.CODES for _ in range(summer.TAPS)]
    weights = summer.weights_from(table(gains))
    assert weights[2, 0] == pytest.approx(1.55)
    assert weights[2, 62] == pytest.approx(-1.55)


def test_weights_scale_with_the_input():
    data = table([1.0] * 315)
    data[:, 4] = 2.0
    assert summer.weights_from(data)[0, 0] == pytest.approx(0.5)


def test_weights_reject_a_short_table():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(table([1.0] * 314))


def test_weights_reject_an_appended_table():
    with pytest.raises(spice.SimulationError):
        summer.weights_from(table([1.0] * 630))


def test_weights_reject_a_gain_that_is_not_real():
    gains = [1.0] * 315
    gains[7] = 1.0 + 0.5j
    with pytest.raises(spice.SimulationError):
        summer.weights_from(table(gains))


def test_ratio_rejects_a_dead_input():
    data = table([1.0] * 3)
    data[1, 4] = 0
    with pytest.raises(spice.SimulationError):
        summer.ratio(data)


# headroom

def test_headroom_picks_the_smallest_in_either_order():
    first = {"hr_zero_0_xquad1": 0.080, "hr_plus_2_xtailn": 0.030}
    second = {"hr_plus_2_xtailn": 0.030, "hr_zero_0_xquad1": 0.080}
    assert summer.headroom(first) == (0.030, "hr_plus_2_xtailn")
    assert summer.headroom(second) == (0.030, "hr_plus_2_xtailn")


def test_headroom_keeps_a_negative_margin():
    assert summer.headroom({"a": 0.02, "b": -0.01})[0] == pytest.approx(-0.01)


def test_headroom_rejects_no_devices():
    with pytest.raises(spice.SimulationError):
        summer.headroom({})


# deck

def test_bench_loads_four_slicers_and_every_tap():
    text = summer.bench(1.2)
    assert text.count(" slicer") == 4
    assert text.count(" tap_dac") == 5
    assert "x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n w0p w0n" in text


def test_input_alters_excite_one_tap():
    lines = summer.input_alters(3)
    assert "alter vx3p acmag = 0.5" in lines and "alter vx3n acmag = 0.5" in lines
    assert "alter vx1p acmag = 0" in lines
    assert sum(line.endswith("0.5") for line in lines) == 2
