"""Known-answer cases for rxlane.measure."""

import numpy as np
import pytest

from rxlane import measure


def log_grid(start, stop, count):
    return np.geomspace(start, stop, count)


def first_order(freq, f0):
    return 1 / (1 + 1j * freq / f0)


def second_order(freq, f0, q):
    x = freq / f0
    return 1 / (1 - x**2 + 1j * x / q)


# prbs7

def test_prbs7_first_bits_from_all_ones():
    expected = "1111111" "0000001" "0000011" "0000101" "0001111"
    assert "".join(map(str, measure.prbs7(35))) == expected


def test_prbs7_seed_comes_out_msb_first():
    assert list(measure.prbs7(7, seed=0x01)) == [0, 0, 0, 0, 0, 0, 1]
    assert list(measure.prbs7(7, seed=0x40)) == [1, 0, 0, 0, 0, 0, 0]


def test_prbs7_follows_its_recurrence():
    bits = measure.prbs7(300, seed=0x35)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    shorter = [period for period in range(1, 127) if np.array_equal(bits[:127 - period], bits[period:127])]
    assert shorter == []


def test_prbs7_every_nonzero_state_once():
    bits = measure.prbs7(127 + 6)
    windows = {int("".join(map(str, bits[index:index + 7])), 2) for index in range(127)}
    assert windows == set(range(1, 128))


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, True])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=seed)


@pytest.mark.parametrize("length", [-1, 2.5, "10"])
def test_prbs7_bad_length(length):
    with pytest.raises(ValueError):
        measure.prbs7(length)


# group delay

def test_group_delay_of_pure_delay_on_uneven_grid():
    freq = log_grid(1e6, 2e9, 157)
    delay = measure.group_delay(freq, np.exp(-2j * np.pi * freq * 250e-12))
    assert np.allclose(delay, 250e-12, rtol=1e-9, atol=0)


def test_group_delay_of_first_order_low_pass():
    f0 = 2e9
    freq = np.linspace(1e6, 3e9, 3001)
    expected = 1 / (2 * np.pi * f0) / (1 + (freq / f0) ** 2)
    delay = measure.group_delay(freq, first_order(freq, f0))
    assert np.allclose(delay, expected, rtol=1e-4)


def test_group_delay_of_advance_is_negative():
    freq = np.linspace(1e6, 1e9, 50)
    delay = measure.group_delay(freq, np.exp(2j * np.pi * freq * 100e-12))
    assert np.allclose(delay, -100e-12, rtol=1e-9)


@pytest.mark.parametrize("freq, response", [
    ([1e6, 2e6], [1, 1]),
    ([1e6, 3e6, 2e6], [1, 1, 1]),
    ([1e6, 2e6, 2e6], [1, 1, 1]),
    ([1e6, 2e6, 3e6], [1, 1]),
    ([1e6, 2e6, np.nan], [1, 1, 1]),
    ([1e6, 2e6, 3e6], [1, np.nan, 1]),
    ([1e6, 2e6, 3e6], [1, 0, 1]),
    ([], []),
    (np.ones((3, 2)), np.ones((3, 2))),
])
def test_group_delay_bad_input(freq, response):
    with pytest.raises(ValueError):
        measure.group_delay(freq, response)


# delay and ripple

def test_pure_delay_has_no_ripple():
    freq = log_grid(1e6, 2e9, 120)
    delay, ripple = measure.delay_and_ripple(freq, np.exp(-2j * np.pi * freq * 250e-12))
    assert delay == pytest.approx(250e-12, rel=1e-9)
    assert ripple == pytest.approx(0, abs=1e-6)


def test_ripple_of_cosine_delay():
    # tau = T (1 + r cos(2 pi f / 1 GHz)) swings over its whole range below 1 GHz
    period, depth = 250e-12, 0.05
    freq = np.linspace(1e6, 2e9, 4000)
    omega = 2 * np.pi * freq
    scale = 1e9  # rad/s, so omega / scale = 2 pi f / 1 GHz
    phase = -(period * omega + period * depth * scale * np.sin(omega / scale))
    delay, ripple = measure.delay_and_ripple(freq, np.exp(1j * phase))
    low = period * (1 + depth * np.cos(omega[0] / scale))
    assert delay == pytest.approx(low, rel=1e-5)
    assert ripple == pytest.approx(100 * 2 * depth * period / low, rel=1e-3)


def test_ripple_stops_at_f_max():
    f0 = 2e9
    freq = np.concatenate((np.linspace(1e6, 1e9, 500), np.linspace(1.01e9, 4e9, 300)))
    tau = 1 / (1 + (freq / f0) ** 2)
    expected = 100 * (tau[0] - 1 / (1 + (1e9 / f0) ** 2)) / tau[0]
    delay, ripple = measure.delay_and_ripple(freq, first_order(freq, f0))
    assert delay == pytest.approx(1 / (2 * np.pi * f0) * tau[0], rel=1e-4)
    assert ripple == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(20, rel=1e-3)

    _, ripple_wide = measure.delay_and_ripple(freq, first_order(freq, f0), f_max_hz=4e9)
    assert ripple_wide == pytest.approx(100 * (tau[0] - tau[-1]) / tau[0], rel=1e-3)


def test_delay_must_be_positive():
    freq = np.linspace(1e6, 1e9, 50)
    with pytest.raises(ValueError):
        measure.delay_and_ripple(freq, np.exp(2j * np.pi * freq * 100e-12))


def test_too_few_points_below_f_max():
    freq = np.array([0.5e9, 0.9e9, 1.1e9, 1.5e9])
    with pytest.raises(ValueError):
        measure.delay_and_ripple(freq, np.exp(-2j * np.pi * freq * 250e-12))


# bandwidth and peaking

def test_bandwidth_of_first_order_low_pass():
    f0 = 1.4e9
    freq = log_grid(1e6, 10e9, 400)
    f3db, peaking = measure.bandwidth_and_peaking(freq, 3.5 * first_order(freq, f0))
    assert f3db == pytest.approx(f0, rel=0.01)
    assert peaking == 0


def test_bandwidth_and_peaking_of_second_order_q1():
    f0 = 1e9
    freq = log_grid(1e6, 10e9, 2000)
    # |H|^2 = 1 / (1 - x^2 + x^4) at Q = 1
    x_squared = (1 + np.sqrt(1 + 4 * (10 ** 0.3 - 1))) / 2
    f3db, peaking = measure.bandwidth_and_peaking(freq, second_order(freq, f0, 1.0))
    assert peaking == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.01)
    assert peaking == pytest.approx(1.25, abs=0.01)
    assert f3db == pytest.approx(f0 * np.sqrt(x_squared), rel=1e-3)


def test_bandwidth_interpolates_in_db():
    freq = [0, 1e9, 2e9]
    response = 10 ** (np.array([0, -2, -4]) / 20)
    f3db, _ = measure.bandwidth_and_peaking(freq, response)
    assert f3db == pytest.approx(1.5e9, rel=1e-9)


def test_bandwidth_takes_first_crossing():
    freq = [1e9, 2e9, 3e9, 4e9, 5e9]
    response = 10 ** (np.array([0, -1, -4, -1, -5]) / 20)
    f3db, _ = measure.bandwidth_and_peaking(freq, response)
    assert f3db == pytest.approx(2e9 + 2 / 3 * 1e9, rel=1e-9)


def test_bandwidth_of_response_that_never_falls():
    freq = log_grid(1e6, 1e9, 50)
    with pytest.raises(ValueError):
        measure.bandwidth_and_peaking(freq, first_order(freq, 5e9))


@pytest.mark.parametrize("freq, response", [
    ([], []),
    ([1e9], [1]),
    ([1e9, 2e9, 3e9], [1, 0.1]),
    ([1e9, 2e9, 3e9], [1, np.nan, 0.1]),
    ([2e9, 1e9, 3e9], [1, 1, 0.1]),
    ([1e9, 2e9, 3e9], [0, 1, 0.1]),
])
def test_bandwidth_bad_input(freq, response):
    with pytest.raises(ValueError):
        measure.bandwidth_and_peaking(freq, response)


# sampling

def test_sample_at_on_uneven_grid():
    time = np.array([0, 0.1e-9, 0.15e-9, 0.6e-9, 1e-9])
    wave = 2e9 * time + 0.5
    values = measure.sample_at(time, wave, [0, 0.12e-9, 0.4e-9, 1e-9])
    assert np.allclose(values, [0.5, 0.74, 1.3, 2.5], rtol=1e-12)


def test_sample_at_tells_edges_apart():
    time = np.array([0, 1e-9, 2e-9])
    wave = np.array([0, 1, 0])
    values = measure.sample_at(time, wave, [0.25e-9, 1.5e-9])
    assert np.allclose(values, [0.25, 0.5])


@pytest.mark.parametrize("instants", [[-1e-12], [1e-9 + 1e-15], [np.nan], []])
def test_sample_at_outside_or_garbled(instants):
    with pytest.raises(ValueError):
        measure.sample_at([0, 1e-9], [0, 1], instants)


def test_sample_at_bad_wave():
    with pytest.raises(ValueError):
        measure.sample_at([0, 1e-9, 2e-9], [0, 1], [0.5e-9])
    with pytest.raises(ValueError):
        measure.sample_at([0, 2e-9, 1e-9], [0, 1, 2], [0.5e-9])


# conditional eye

EYE_BITS = np.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0])


def eye_samples(bits, table, first=5.0):
    """Samples whose value depends only on (previous bit, bit); the first is an outlier that must be ignored."""
    samples = [first]
    for previous, bit in zip(bits[:-1], bits[1:]):
        samples.append(table[(int(previous), int(bit))])
    return np.array(samples)


def test_eye_limited_by_previous_one_group():
    table = {(1, 1): 0.10, (1, 0): -0.03, (0, 1): 0.06, (0, 0): -0.09}
    # previous 1 against +20 mV: 2 * min(80, 50) mV; previous 0 against -20 mV: 2 * min(80, 70) mV
    eye = measure.conditional_eye(eye_samples(EYE_BITS, table), EYE_BITS, 0.02)
    assert eye == pytest.approx(0.10, abs=1e-12)


def test_eye_limited_by_previous_zero_group():
    table = {(1, 1): 0.12, (1, 0): -0.06, (0, 1): 0.01, (0, 0): -0.10}
    # previous 1: 2 * min(100, 80) mV; previous 0: 2 * min(30, 80) mV
    eye = measure.conditional_eye(eye_samples(EYE_BITS, table), EYE_BITS, 0.02)
    assert eye == pytest.approx(0.06, abs=1e-12)


def test_eye_with_h1_sign_swapped_is_smaller():
    table = {(1, 1): 0.10, (1, 0): -0.03, (0, 1): 0.06, (0, 0): -0.09}
    eye = measure.conditional_eye(eye_samples(EYE_BITS, table), EYE_BITS, -0.02)
    # previous 1 against -20 mV: 2 * min(120, 10) mV
    assert eye == pytest.approx(0.02, abs=1e-12)


def test_closed_eye_is_negative():
    table = {(1, 1): 0.01, (1, 0): -0.05, (0, 1): 0.06, (0, 0): -0.09}
    eye = measure.conditional_eye(eye_samples(EYE_BITS, table), EYE_BITS, 0.02)
    assert eye == pytest.approx(-0.02, abs=1e-12)


def test_eye_uses_worst_sample_of_each_level():
    table = {(1, 1): 0.10, (1, 0): -0.03, (0, 1): 0.06, (0, 0): -0.09}
    samples = eye_samples(EYE_BITS, table)
    samples[8] = 0.035  # bit 1 after a 1, 15 mV above +h1
    eye = measure.conditional_eye(samples, EYE_BITS, 0.02)
    assert eye == pytest.approx(0.03, abs=1e-12)


def test_both_conditional_eyes_in_order():
    table = {(1, 1): 0.12, (1, 0): -0.06, (0, 1): 0.01, (0, 0): -0.10}
    plus, minus = measure.conditional_eyes(eye_samples(EYE_BITS, table), EYE_BITS, 0.02)
    assert plus == pytest.approx(0.16, abs=1e-12)
    assert minus == pytest.approx(0.06, abs=1e-12)


def test_conditional_eyes_follow_the_scan_centre():
    # the centre moves both thresholds up by 10 mV, which centres the eye after a one
    table = {(1, 1): 0.12, (1, 0): -0.06, (0, 1): 0.01, (0, 0): -0.10}
    plus, minus = measure.conditional_eyes(eye_samples(EYE_BITS, table), EYE_BITS, 0.02, centre_v=0.01)
    assert plus == pytest.approx(0.18, abs=1e-12)
    assert minus == pytest.approx(0.04, abs=1e-12)
    with pytest.raises(ValueError):
        measure.conditional_eyes(eye_samples(EYE_BITS, table), EYE_BITS, 0.02, centre_v=np.inf)


@pytest.mark.parametrize("bits", [
    [0, 0, 1, 1, 1, 1],      # no zero after a one
    [1, 1, 0, 1, 0, 1],      # no zero after a zero
    [0, 0, 0, 0, 0, 0],
])
def test_eye_missing_group(bits):
    with pytest.raises(ValueError):
        measure.conditional_eye(np.linspace(-0.1, 0.1, 6), bits, 0.02)


def test_eye_bad_input():
    samples = eye_samples(EYE_BITS, {(1, 1): 0.1, (1, 0): -0.1, (0, 1): 0.1, (0, 0): -0.1})
    with pytest.raises(ValueError):
        measure.conditional_eye(samples[:-1], EYE_BITS, 0.02)
    with pytest.raises(ValueError):
        measure.conditional_eye(samples, np.where(EYE_BITS == 1, 2, 0), 0.02)
    garbled = samples.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        measure.conditional_eye(garbled, EYE_BITS, 0.02)
    with pytest.raises(ValueError):
        measure.conditional_eye(samples, EYE_BITS, np.nan)
    with pytest.raises(ValueError):
        measure.conditional_eye([], [], 0.02)


# speculation

def test_speculative_select_small_case():
    plus = [1, 0, 1, 1, 0, 0]
    minus = [0, 0, 1, 0, 1, 1]
    assert list(measure.speculative_select(plus, minus, 0)) == [0, 0, 1, 1, 0, 1]
    assert list(measure.speculative_select(plus, minus, 1)) == [1, 0, 1, 1, 0, 1]


def test_speculative_select_recovers_stream():
    bits = measure.prbs7(100, seed=0x2B)
    previous = np.concatenate(([1], bits[:-1]))
    # the slicer that did not apply is always wrong
    plus = np.where(previous == 1, bits, 1 - bits)
    minus = np.where(previous == 0, bits, 1 - bits)
    assert np.array_equal(measure.speculative_select(plus, minus, 1), bits)
    assert not np.array_equal(measure.speculative_select(minus, plus, 1), bits)
    assert not np.array_equal(measure.speculative_select(plus, minus, 0), bits)


def test_speculative_select_bad_input():
    with pytest.raises(ValueError):
        measure.speculative_select([1, 0], [1, 0, 1], 0)
    with pytest.raises(ValueError):
        measure.speculative_select([1, 2], [1, 0], 0)
    with pytest.raises(ValueError):
        measure.speculative_select([1, 0], [1, 0], 2)
    with pytest.raises(ValueError):
        measure.speculative_select([], [], 0)


# alignment

def test_align_known_lag_and_errors():
    sent = measure.prbs7(16 + 127 + 20)
    received = np.concatenate((np.zeros(5, dtype=int), sent))
    for index in (16 + 5, 16 + 5 + 60, 16 + 5 + 126):
        received[index] ^= 1
    received[2] ^= 1  # lead-in, outside the window
    assert measure.align_and_count(received, sent, 16, 127, 12) == (5, 3)


def test_align_prefers_fewest_errors_over_smallest_lag():
    sent = measure.prbs7(200)
    received = np.concatenate((np.zeros(9, dtype=int), sent))
    assert measure.align_and_count(received, sent, 16, 127, 12) == (9, 0)
    assert measure.align_and_count(sent, sent, 16, 127, 12) == (0, 0)


def test_align_tie_takes_smallest_lag():
    sent = np.tile([0, 1], 100)
    received = np.concatenate(([1, 1, 1], sent))
    assert measure.align_and_count(received, sent, 16, 127, 8) == (1, 0)


def test_align_tie_with_errors():
    sent = np.tile([0, 0, 1, 1], 50)
    received = np.concatenate(([0, 1], sent))
    received[2 + 20] ^= 1
    # lags 2 and 6 both see the one flipped bit
    assert measure.align_and_count(received, sent, 16, 100, 7) == (2, 1)


@pytest.mark.parametrize("received, sent, start, length, max_lag", [
    (np.zeros(150, dtype=int), np.zeros(150, dtype=int), 16, 127, 12),
    (np.zeros(200, dtype=int), np.zeros(140, dtype=int), 16, 127, 12),
    ([], [], 0, 1, 0),
    (np.full(200, 2), np.zeros(200, dtype=int), 16, 127, 12),
    (np.zeros(200), np.full(200, 0.5), 16, 127, 12),
    (np.zeros(200, dtype=int), np.zeros(200, dtype=int), -1, 127, 12),
    (np.zeros(200, dtype=int), np.zeros(200, dtype=int), 16, 0, 12),
    (np.zeros(200, dtype=int), np.zeros(200, dtype=int), 16, 127, -1),
])
def test_align_bad_input(received, sent, start, length, max_lag):
    with pytest.raises(ValueError):
        measure.align_and_count(received, sent, start, length, max_lag)


# energy

def test_energy_of_constant_current():
    time = np.concatenate((np.linspace(0, 2e-9, 7), np.linspace(2.05e-9, 80e-9, 300)))
    current = np.full(time.size, -40e-3)  # ngspice reports the supply current negative
    energy = measure.energy_per_bit(time, current, 1.2, 8e-9, 71.5e-9, 2e9)
    assert energy == pytest.approx(24.0, rel=1e-9)


def test_energy_of_ramp_current():
    time = np.sort(np.concatenate(([0, 10e-9], np.random.default_rng(7).uniform(0, 10e-9, 37))))
    current = 10e-3 + 20e-3 * time / 10e-9
    energy = measure.energy_per_bit(time, current, 1.2, 2.3e-9, 7.9e-9, 2e9)
    # mean current 20.2 mA, 24.24 mW over 2 Gb/s
    assert energy == pytest.approx(12.12, rel=1e-9)


def test_energy_of_whole_record():
    time = np.array([0, 1e-9, 3e-9, 4e-9])
    current = np.array([0, 10e-3, 10e-3, 0])
    energy = measure.energy_per_bit(time, current, 1.0, 0, 4e-9, 1e9)
    assert energy == pytest.approx(7.5, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_energy_window_outside_or_empty(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.ones(11), 1.2, start, stop, 2e9)


def test_energy_bad_input():
    time = np.linspace(0, 10e-9, 11)
    current = np.ones(11)
    current[4] = np.nan
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, current, 1.2, 1e-9, 9e-9, 2e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.ones(10), 1.2, 1e-9, 9e-9, 2e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, np.ones(11), 1.2, 1e-9, 9e-9, 0)
    with pytest.raises(ValueError):
        measure.energy_per_bit([], [], 1.2, 1e-9, 9e-9, 2e9)


# demux words

def test_unpack_words_with_uneven_order():
    words = [[1, 1, 0, 0], [0, 1, 1, 1]]
    stream = measure.unpack_words(words, (3, 1, 0, 2))
    assert list(stream) == [0, 1, 1, 0, 1, 1, 0, 1]
    assert list(measure.unpack_words(words, (2, 0, 1, 3))) != list(stream)


def test_unpack_words_round_trip():
    order = (1, 2, 3, 0)
    stream = measure.prbs7(64)
    words = np.zeros((16, 4), dtype=int)
    for position, q in enumerate(order):
        words[:, q] = stream[position::4]
    assert np.array_equal(measure.unpack_words(words, order), stream)
    assert not np.array_equal(measure.unpack_words(words, (3, 0, 1, 2)), stream)
    assert not np.array_equal(measure.unpack_words(words, order[::-1]), stream)


@pytest.mark.parametrize("words, order", [
    ([[1, 0, 1, 0]], (0, 1, 1, 3)),
    ([[1, 0, 1, 0]], (0, 1, 2)),
    ([[1, 0, 1, 0]], (0, 1, 2, 4)),
    ([[1, 0, 2, 0]], (0, 1, 2, 3)),
    ([[1, 0, 1]], (0, 1, 2, 3)),
    ([1, 0, 1, 0], (0, 1, 2, 3)),
    (np.zeros((0, 4)), (0, 1, 2, 3)),
    ([[1, 0, np.nan, 0]], (0, 1, 2, 3)),
    ([[1, 0, 1, 0]], "3102"),
])
def test_unpack_words_bad_input(words, order):
    with pytest.raises(ValueError):
        measure.unpack_words(words, order)


# interleave

def test_interleave_order():
    merged = measure.interleave([1, 2, 3], [10, 20, 30])
    assert list(merged) == [1, 10, 2, 20, 3, 30]


@pytest.mark.parametrize("even, odd", [([1, 2, 3], [1, 2]), ([], []), ([1, np.nan], [1, 2])])
def test_interleave_bad_input(even, odd):
    with pytest.raises(ValueError):
        measure.interleave(even, odd)


# logic levels

def test_logic_levels():
    bits = measure.logic_levels([1.19, 0.01, 0.9, 0.3, 0.0], 1.2)
    assert list(bits) == [1, 0, 1, 0, 0]


def test_logic_levels_scale_with_vdd():
    assert list(measure.logic_levels([0.4], 0.5)) == [1]
    with pytest.raises(ValueError):
        measure.logic_levels([0.4], 1.2)


@pytest.mark.parametrize("values", [[0.6], [0.84], [0.36], [1.2, 0.5, 0.0], [np.nan], []])
def test_logic_levels_undecided_or_garbled(values):
    with pytest.raises(ValueError):
        measure.logic_levels(values, 1.2)


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.4, 1.2])
    edges = measure.rising_edges(time, wave, 1.2)
    assert edges == pytest.approx([1.5, 5.25])


def test_rising_edges_ignore_ringing_and_falling():
    # rises once, rings back through vdd/2 without falling below 0.3 vdd, then falls
    time = np.arange(8.0)
    wave = np.array([0.0, 1.2, 0.5, 0.7, 1.2, 0.0, 0.0, 0.0])
    assert measure.rising_edges(time, wave, 1.2) == pytest.approx([0.5])
    assert measure.rising_edges(time, 1.2 - wave, 1.2) == pytest.approx([1 + 0.6 / 0.7, 4.5])


@pytest.mark.parametrize("wave", [[0.0, np.nan, 1.2], [0.0, 1.2], []])
def test_rising_edges_garbled(wave):
    with pytest.raises(ValueError):
        measure.rising_edges([0.0, 1.0, 2.0], wave, 1.2)
