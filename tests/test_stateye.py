"""Known-answer cases for rxlane.stateye on hand-made cursors and synthetic lanes."""

import itertools

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri
from PIL import Image
from scipy.stats import norm

from rxlane import model, plots, stateye

FREQ = np.arange(1, 2001) * 10e6
UI = 500e-12
EDGE = 60e-12
BULK = 1e-9
AMPLITUDE = 0.45 * 0.25
TOLERANCE_V = 0.05e-3
Z = -ndtri(1e-12)
MAIN = 4
MAIN_TAP = [31, 0, 0, 0, 0]


def gaussian_lane(f0, gain=0.25, freq=FREQ):
    """Every tap sees the same Gaussian channel and bulk delay, tap weights linear in code."""
    channel = np.exp(-0.5 * (freq / f0) ** 2 - 2j * np.pi * freq * BULK)
    return model.LaneData(corner="tt", freq_hz=freq, tap_inputs=np.broadcast_to(channel, (32, 5, freq.size)),
                          tap_weight=np.tile(gain * np.arange(-31, 32) / 31, (5, 1)),
                          summer_shape=np.ones(freq.size, complex), threshold_step_v=1e-3,
                          slicer_offset_v=np.zeros(4), sampling_delay_s={"ck0": 150e-12, "ck180": 170e-12})


def smooth_step(t, f0):
    """The transmitter's linear edge through a Gaussian filter, in closed form."""
    sigma = 1 / (2 * np.pi * f0)

    def ramp_integral(x):
        return x * ndtr(x) + norm.pdf(x)

    return sigma / EDGE * (ramp_integral((t + EDGE / 2) / sigma) - ramp_integral((t - EDGE / 2) / sigma))


def smooth_step_slope(t, f0):
    sigma = 1 / (2 * np.pi * f0)
    return (ndtr((t + EDGE / 2) / sigma) - ndtr((t - EDGE / 2) / sigma)) / EDGE


def cursor_set(size=17, **values):
    """Cursor vector with the main cursor at index 4; keys like c0, c2, pre1."""
    c = np.zeros(size)
    for name, value in values.items():
        c[MAIN + (-int(name[3:]) if name.startswith("pre") else int(name[1:]))] = value
    return c


# eye height on hand-made cursors

def test_noise_alone_on_a_single_cursor():
    assert Z == pytest.approx(7.034, abs=1e-3)
    c = cursor_set(c0=0.1)
    height = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=1.5e-3, jitter_s=0.0)
    assert height == pytest.approx(2 * (0.1 - Z * 1.5e-3), abs=TOLERANCE_V)


def test_jitter_alone_through_known_slopes():
    c = cursor_set(c0=0.15)
    slopes = cursor_set(c0=1e9)
    height = stateye.eye_height(c, slopes, 0.0, noise_v=0.0, jitter_s=8e-12)
    assert height == pytest.approx(2 * (0.15 - Z * 8e-12 * 1e9), abs=TOLERANCE_V)

    # slopes add in power, wherever they sit
    slopes = cursor_set(c0=0.6e9, c1=-0.8e9)
    height = stateye.eye_height(c, slopes, 0.0, noise_v=0.0, jitter_s=8e-12)
    assert height == pytest.approx(2 * (0.15 - Z * 8e-12 * 1e9), abs=TOLERANCE_V)


def test_noise_and_jitter_add_in_power():
    c = cursor_set(c0=0.15)
    height = stateye.eye_height(c, cursor_set(c0=0.5e9), 0.0, noise_v=3e-3, jitter_s=8e-12)
    assert height == pytest.approx(2 * (0.15 - Z * 5e-3), abs=TOLERANCE_V)


def test_a_doubled_sigma_is_caught():
    c = cursor_set(c0=0.1)
    expected = 2 * (0.1 - Z * 1.5e-3)
    single = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=1.5e-3, jitter_s=0.0)
    double = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=3e-3, jitter_s=0.0)
    assert single - double == pytest.approx(2 * Z * 1.5e-3, abs=TOLERANCE_V)
    assert abs(double - expected) > 100 * TOLERANCE_V

    slopes = cursor_set(c0=1e9)
    single = stateye.eye_height(c, slopes, 0.0, noise_v=0.0, jitter_s=4e-12)
    double = stateye.eye_height(c, slopes, 0.0, noise_v=0.0, jitter_s=8e-12)
    assert single - double == pytest.approx(2 * Z * 4e-3, abs=TOLERANCE_V)


@pytest.mark.parametrize("isi", [{"c2": 0.02}, {"c2": -0.02}, {"pre1": 0.02}, {"c9": -0.02}])
def test_one_isi_cursor_without_noise_takes_its_worst_case(isi):
    c = cursor_set(c0=0.1, **isi)
    height = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=0.0, jitter_s=0.0)
    assert height == pytest.approx(2 * (0.1 - 0.02), abs=TOLERANCE_V)


def test_one_isi_cursor_with_noise_halves_the_tail():
    # the bad sign comes with probability 1/2, the good one lies far above
    c = cursor_set(c0=0.1, c2=0.02)
    height = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=1.5e-3, jitter_s=0.0)
    assert height == pytest.approx(2 * (0.1 - 0.02 + ndtri(2e-12) * 1.5e-3), abs=TOLERANCE_V)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_isi_cursors_in_either_order(first, second):
    c = cursor_set(c0=0.1, pre1=first, c3=second)
    height = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=0.0, jitter_s=0.0)
    assert height == pytest.approx(2 * (0.1 - 0.04), abs=TOLERANCE_V)


@pytest.mark.parametrize("h1_v, cost_v", [(0.03, 0.0), (0.02, 0.01), (0.045, 0.015), (0.0, 0.03)])
def test_h1_removes_the_first_post_cursor(h1_v, cost_v):
    c = cursor_set(c0=0.1, c1=0.03)
    height = stateye.eye_height(c, np.zeros(17), h1_v, noise_v=1.5e-3, jitter_s=0.0)
    assert height == pytest.approx(2 * (0.1 - cost_v - Z * 1.5e-3), abs=TOLERANCE_V)


def test_closed_eye_is_negative():
    c = cursor_set(c0=0.02, c2=0.05)
    height = stateye.eye_height(c, np.zeros(17), 0.0, noise_v=0.0, jitter_s=0.0)
    assert height == pytest.approx(2 * (0.02 - 0.05), abs=TOLERANCE_V)


def test_matches_an_enumeration_of_every_sign_pattern():
    rng = np.random.default_rng(7)
    c = rng.normal(0, 0.008, 12)
    c[MAIN], c[MAIN + 1] = 0.1, 0.03
    slopes = rng.normal(0, 2e8, 12)
    h1_v = 0.025

    isi = np.delete(c, [MAIN, MAIN + 1])
    levels = c[MAIN] - abs(c[MAIN + 1] - h1_v) + np.array(
        [np.dot(signs, isi) for signs in itertools.product((-1, 1), repeat=isi.size)])
    sigma = np.hypot(1.5e-3, 8e-12 * np.linalg.norm(slopes))
    half = brentq(lambda x: np.mean(ndtr((x - levels) / sigma)) - 1e-12, -1, 1, xtol=1e-12)

    assert stateye.eye_height(c, slopes, h1_v) == pytest.approx(2 * half, abs=TOLERANCE_V)


def test_height_falls_as_the_tail_probability_falls():
    c = cursor_set(c0=0.1, c2=0.01, pre1=-0.005)
    heights = [stateye.eye_height(c, np.zeros(17), 0.0, ber=ber) for ber in (1e-3, 1e-6, 1e-9, 1e-12, 1e-15)]
    assert np.all(np.diff(heights) < 0)


@pytest.mark.parametrize("change", [
    {"cursors": cursor_set(c0=np.nan)},
    {"slopes": np.full(17, np.inf)},
    {"slopes": np.zeros(16)},
    {"cursors": np.array([0.0, 0.0, 0.0, 0.0, 0.1]), "slopes": np.zeros(5)},
    {"cursors": np.ones((2, 17))},
    {"cursors": "garbage"},
    {"h1_v": np.nan},
    {"noise_v": -1e-3},
    {"noise_v": np.nan},
    {"jitter_s": -1e-12},
    {"ber": 0.0},
    {"ber": 0.5},
    {"ber": 1.0},
    {"ber": -1e-12},
    {"ber": np.nan},
    {"ber": True},
])
def test_garbled_inputs_are_refused(change):
    arguments = {"cursors": cursor_set(c0=0.1), "slopes": np.zeros(17), "h1_v": 0.0,
                 "noise_v": 1.5e-3, "jitter_s": 8e-12, "ber": 1e-12}
    arguments.update(change)
    with pytest.raises(ValueError):
        stateye.eye_height(**arguments)


# cursors and slopes from the lane

def test_cursors_and_slopes_follow_the_closed_form():
    data = gaussian_lane(1.5e9)
    for phase in (BULK - 20e-12, BULK + 250e-12, BULK + 430e-12):
        c, slopes = stateye.cursors_and_slopes(data, MAIN_TAP, 16, phase)
        assert c.shape == slopes.shape == (4 + 40 + 1,)
        t = phase - BULK + np.arange(-4, 41) * UI
        pulse = AMPLITUDE * (smooth_step(t, 1.5e9) - smooth_step(t - UI, 1.5e9))
        slope = AMPLITUDE * (smooth_step_slope(t, 1.5e9) - smooth_step_slope(t - UI, 1.5e9))
        assert c == pytest.approx(pulse, abs=1e-6)
        assert slopes == pytest.approx(slope, abs=1e-6 / 1e-12)
        assert c[:17] == pytest.approx(model.cursors(data, MAIN_TAP, 16, phase), abs=1e-12)


def test_slopes_carry_the_sign_of_each_edge():
    data = gaussian_lane(4e9)
    _, slopes = stateye.cursors_and_slopes(data, MAIN_TAP, 16, BULK, memory_ui=3)
    assert slopes.size == 8
    assert slopes[MAIN] == pytest.approx(AMPLITUDE * smooth_step_slope(0.0, 4e9), rel=1e-4)
    assert slopes[MAIN + 1] == pytest.approx(-slopes[MAIN], rel=1e-4)
    assert slopes[MAIN] > 0


@pytest.mark.parametrize("memory_ui", [0, 194, 2.5, True])
def test_memory_outside_the_window_is_refused(memory_ui):
    # the 100 ns window holds 200 UI: 4 precursors, the memory and +-1 UI of phase must fit
    data = gaussian_lane(1.5e9)
    assert stateye.cursors_and_slopes(data, MAIN_TAP, 16, BULK, memory_ui=193)[0].size == 198
    with pytest.raises(ValueError):
        stateye.cursors_and_slopes(data, MAIN_TAP, 16, BULK, memory_ui=memory_ui)


# statistical eye over phase

def edge_from_the_closed_form(f0, noise_v, jitter_s, ber):
    """Offset t from the bit's edge where A (2 S(t) - 1) = z sigma(t), both edge slopes jittering."""
    def margin(t):
        sigma = np.hypot(noise_v, np.sqrt(2) * jitter_s * AMPLITUDE * smooth_step_slope(t, f0))
        return AMPLITUDE * (2 * smooth_step(t, f0) - 1) + ndtri(ber) * sigma

    return brentq(margin, -EDGE, UI / 2, xtol=1e-18)


@pytest.mark.parametrize("noise_v, jitter_s", [(5e-3, 0.0), (1.5e-3, 8e-12), (5e-3, 8e-12)])
def test_width_of_a_gaussian_pulse_by_hand(noise_v, jitter_s):
    # At the opening edge the neighbour is the first post-cursor, which the threshold takes out
    # as a worst case. At the closing edge it is a precursor of random sign, whose bad sign has
    # probability 1/2, so that edge sits at the quantile of 2e-12.
    result = stateye.statistical_eye(gaussian_lane(4e9), {"taps": MAIN_TAP, "delay": 16, "h1": 0},
                                     BULK + UI / 2, noise_v=noise_v, jitter_s=jitter_s)
    opening = edge_from_the_closed_form(4e9, noise_v, jitter_s, 1e-12)
    closing = edge_from_the_closed_form(4e9, noise_v, jitter_s, 2e-12)
    assert result["span_s"][0] - BULK == pytest.approx(opening, abs=0.05e-12)
    assert result["span_s"][1] - BULK == pytest.approx(UI - closing, abs=0.05e-12)
    assert result["width_ui"] == pytest.approx((UI - opening - closing) / UI, abs=2e-4)


def test_height_at_the_phase_agrees_with_eye_height():
    data = gaussian_lane(1.2e9)
    codes = {"taps": [-4, 31, -6, -2, 0], "delay": 16, "h1": 12}
    phase = model.peak_phase(data, codes["taps"], 16) + 7e-12
    result = stateye.statistical_eye(data, codes, phase)
    c, slopes = stateye.cursors_and_slopes(data, codes["taps"], 16, phase)
    assert result["height_v"] == pytest.approx(stateye.eye_height(c, slopes, 12e-3), abs=1e-9)
    assert result["phases_s"][0] == pytest.approx(phase - UI)
    assert result["phases_s"][-1] == pytest.approx(phase + UI)
    assert np.diff(result["phases_s"]) == pytest.approx(np.full(1000, 1e-12))


@pytest.mark.parametrize("freq", [FREQ, np.arange(1, 201) * 40e6])
def test_phase_grid_cursors_agree_with_single_instants(freq):
    data = gaussian_lane(1.2e9, freq=freq)
    taps = [-4, 31, -6, -2, 3]
    phases = BULK + 180e-12 + np.arange(-500, 501) * 1e-12
    offsets = np.arange(-4, 41)
    pulses, slopes = stateye._cursors_over_phase(data, taps, 16, phases, offsets)
    for i in (0, 123, 500, 1000):
        c, slope = stateye.cursors_and_slopes(data, taps, 16, phases[i])
        assert pulses[i] == pytest.approx(c, abs=1e-12)
        assert slopes[i] == pytest.approx(slope, abs=1e-3)


def test_bathtub_falls_to_the_centre_and_rises_after():
    data = gaussian_lane(1.2e9)
    codes = {"taps": [0, 31, 0, 0, 0], "delay": 16, "h1": 25}
    result = stateye.statistical_eye(data, codes, model.peak_phase(data, codes["taps"], 16))
    log10_ber = result["log10_ber"]
    centre = int(np.argmin(log10_ber))
    left, right = (np.searchsorted(result["phases_s"], edge) for edge in result["span_s"])
    assert left + 100 < centre < right - 100
    assert np.all(np.diff(log10_ber[left - 60:centre]) < 0)
    assert np.all(np.diff(log10_ber[centre:right + 60]) > 0)

    # the bathtub crosses the tail probability where the height crosses zero
    assert log10_ber[left - 1] > -12 > log10_ber[left]
    assert log10_ber[right - 1] < -12 < log10_ber[right]


def test_closed_eye_has_no_width():
    data = gaussian_lane(0.4e9)
    result = stateye.statistical_eye(data, {"taps": MAIN_TAP, "delay": 16, "h1": 0}, BULK + UI / 2)
    assert result["height_v"] < 0
    assert result["width_ui"] == 0


@pytest.mark.parametrize("change", [
    {"codes": {"taps": MAIN_TAP, "delay": 16}},
    {"codes": {"taps": [31, 0, 0, 0], "delay": 16, "h1": 0}},
    {"codes": {"taps": MAIN_TAP, "delay": 16, "h1": 128}},
    {"phase_s": np.nan},
    {"noise_v": -1e-3},
    {"ber": 0.7},
    {"memory_ui": 0},
])
def test_statistical_eye_refuses_bad_arguments(change):
    arguments = {"data": gaussian_lane(1.5e9), "codes": {"taps": MAIN_TAP, "delay": 16, "h1": 0},
                 "phase_s": BULK + UI / 2}
    arguments.update(change)
    with pytest.raises(ValueError):
        stateye.statistical_eye(**arguments)


def test_short_channel_lane_refuses_taps_3_and_4_and_keeps_the_eye_of_the_rest():
    data = gaussian_lane(1.5e9)
    data.en_long = 0
    codes = {"taps": MAIN_TAP, "delay": 16, "h1": 0}
    short = stateye.statistical_eye(data, codes, BULK + UI / 2)
    data.en_long = 1
    assert short["height_v"] == stateye.statistical_eye(data, codes, BULK + UI / 2)["height_v"]

    data.en_long = 0
    for taps in ([31, 0, 0, 1, 0], [31, 0, 0, 0, -1]):
        with pytest.raises(ValueError, match="taps 3 and 4"):
            stateye.statistical_eye(data, {**codes, "taps": taps}, BULK + UI / 2)
        with pytest.raises(ValueError, match="taps 3 and 4"):
            stateye.cursors_and_slopes(data, taps, 16, BULK + UI / 2)
    with pytest.raises(ValueError, match="en_long"):
        stateye.statistical_eye(data, {**codes, "en_long": 1}, BULK + UI / 2)


def test_bathtub_png_is_written(tmp_path):
    data = gaussian_lane(1.5e9)
    result = stateye.statistical_eye(data, {"taps": MAIN_TAP, "delay": 16, "h1": 0}, BULK + UI / 2)
    path = tmp_path / "bathtub.png"
    plots.bathtub_png(result, path, "tt")
    with Image.open(path) as image:
        assert image.size == (500, 320)
