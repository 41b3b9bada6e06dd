"""Known-answer cases for the bit-level lane and its register block on synthetic lanes."""

import dataclasses

import numpy as np
import pytest
from scipy.special import ndtr

from rxlane import bitlevel, measure, model
from rxlane.bitlevel import (CAL_BUSY, CAL_DONE, CAL_FAIL, CAL_START, CAL_TIMEOUT, CLAMPED, CONTROL, COUNT_DONE,
                             COUNT_START, DELAY, ERRORS, FREEZE, H1, PRBS_LOCKED, RECAL, SCAN, SHORT_CHANNEL, STATUS,
                             TAP0, TRIM0, WINDOW, BitLane, LaneCodes, RegisterBlock)
from test_model import BULK, delay, lane, low_pass

RESET_TAPS = [0, 24, 0, 0, 0]
MAIN_CURSOR = 0.45 * 0.25 * 24 / 31


def ideal_lane(**changes):
    return lane(delay(BULK), **changes)


def ideal_phase(data):
    return model.peak_phase(data, RESET_TAPS, 16)


def codes(thresholds=(0, 0, 0, 0), taps=RESET_TAPS):
    return LaneCodes(taps=taps, delay=16, thresholds=thresholds)


def block_on(data, **options):
    options.setdefault("noise_v", 0.0)
    return RegisterBlock(BitLane(data, ideal_phase(data), **options))


def word(value):
    return value & 0xFFFF


def count(block, scan=0):
    block.write(SCAN, word(scan))
    block.write(CONTROL, COUNT_START)
    return block.read(ERRORS)


def good_window(block):
    """The scan's rule for an error-free window."""
    status = block.read(STATUS)
    return bool(status & COUNT_DONE) and block.read(ERRORS) == 0 and not status & CLAMPED


# lane samples

def test_period_matches_model_samples_after_the_lead_in():
    data = lane(low_pass(400e6) * delay(BULK))
    phase = ideal_phase(data)
    bits = measure.prbs7(4 * 127)
    expected = model.samples(data, {"taps": RESET_TAPS, "delay": 16}, bits, phase)[2 * 127:3 * 127]
    assert BitLane(data, phase).period(RESET_TAPS, 16) == pytest.approx(expected, abs=1e-12)


def test_tap_input_offset_moves_every_sample_by_the_summed_weight():
    data = ideal_lane()
    phase = ideal_phase(data)
    plain = BitLane(data, phase).period([4, 24, 0, 0, -8], 16)
    shifted = BitLane(data, phase, tap_input_offset_v=0.025).period([4, 24, 0, 0, -8], 16)
    assert shifted - plain == pytest.approx(np.full(127, 0.025 * 0.25 * 20 / 31), abs=1e-12)


# demux layout

def test_thresholds_far_below_the_signal_give_all_ones_and_far_above_all_zeros():
    data = ideal_lane()
    bit_lane = BitLane(data, ideal_phase(data))
    assert {bit_lane.cycle(codes((-255,) * 4)) for _ in range(40)} == {0xFFFF}
    assert {bit_lane.cycle(codes((255,) * 4)) for _ in range(40)} == {0}


def test_prbs_through_a_single_cursor_lane_comes_out_in_line_order():
    data = ideal_lane()
    bit_lane = BitLane(data, ideal_phase(data), noise_v=0.0)
    values = [bit_lane.cycle(codes()) for _ in range(64)]

    # odd q0, even q0, odd q1, ...: 1111111 0|0000 0100
    assert values[:2] == [0xFF77, 0x0044]

    bits = measure.prbs7(8 * 64).reshape(64, 4, 2)
    for value, line in zip(values, bits):
        streams = [(value >> 4 * stream) & 0xF for stream in range(4)]
        odd = sum(int(bit) << q for q, bit in enumerate(line[:, 0]))
        even = sum(int(bit) << q for q, bit in enumerate(line[:, 1]))
        assert streams == [even, even, odd, odd]


def test_run_and_cycle_give_the_same_decisions_for_the_same_seed():
    data = ideal_lane()
    single = BitLane(data, ideal_phase(data), seed=7)
    block = BitLane(data, ideal_phase(data), seed=7)
    quiet = codes((0, 0, 0, 0), taps=[0, 0, 0, 0, 0])
    values = [single.cycle(quiet) for _ in range(300)]
    decisions = block.run(quiet, 300)
    packed = [sum(int(bit) << (4 * k + q) for k in range(4) for q, bit in enumerate(row[k])) for row in decisions]
    assert packed == values
    assert single.cycles == block.cycles == 300


# noise

def test_noise_decides_half_at_the_sample_and_follows_its_sigma():
    data = ideal_lane()
    quiet = codes(taps=[0, 0, 0, 0, 0])
    at_sample = BitLane(data, 1e-9, noise_v=1.5e-3).run(quiet, 10000)
    one_sigma = BitLane(data, 1e-9, noise_v=1.5e-3, slicer_offset_v=[1.5e-3] * 4).run(quiet, 10000)

    # 40,000 decisions per slicer: 0.0025 and 0.0018 standard deviation
    assert at_sample.mean(axis=(0, 2)) == pytest.approx([0.5] * 4, abs=0.01)
    assert one_sigma.mean(axis=(0, 2)) == pytest.approx([1 - ndtr(1.0)] * 4, abs=0.01)


def test_noise_is_shared_by_the_two_slicers_of_a_phase():
    data = ideal_lane()
    decisions = BitLane(data, 1e-9).run(codes(taps=[0, 0, 0, 0, 0]), 500)
    assert np.array_equal(decisions[:, 0], decisions[:, 1])
    assert np.array_equal(decisions[:, 2], decisions[:, 3])
    assert not np.array_equal(decisions[:, 0], decisions[:, 2])


def test_seeds_repeat_and_differ():
    data = ideal_lane()
    quiet = codes(taps=[0, 0, 0, 0, 0])

    def values(seed):
        bit_lane = BitLane(data, 1e-9, seed=seed)
        return [bit_lane.cycle(quiet) for _ in range(200)]

    assert values(3) == values(3)
    assert values(3) != values(4)


def test_alternating_slicer_alternates_from_one():
    data = ideal_lane()
    decisions = BitLane(data, 1e-9, alternating_slicer=2).run(codes(), 5)
    assert decisions[:, 2].ravel().tolist() == [True, False] * 10


# speculation select and checker

@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("previous", [0, 1])
def test_resolve_matches_the_serial_select(seed, previous):
    rng = np.random.default_rng(seed)
    plus, minus = rng.integers(0, 2, (2, 500))
    expected = measure.speculative_select(plus, minus, previous)
    assert np.array_equal(bitlevel.resolve(plus, minus, previous), expected)


def test_resolve_chains_from_the_previous_bit():
    # plus = 1, minus = 0 copies the previous bit, plus = 0, minus = 1 inverts it
    assert bitlevel.resolve([1, 0, 0, 1], [0, 1, 1, 1], 1).tolist() == [1, 0, 1, 1]
    assert bitlevel.resolve([1, 0, 0, 1], [0, 1, 1, 1], 0).tolist() == [0, 1, 0, 1]


def test_longest_run():
    assert bitlevel.longest_run([1, 1, 0, 1, 1, 1, 0]) == 3
    assert bitlevel.longest_run([0, 1, 1, 1, 1]) == 4
    assert bitlevel.longest_run([0, 0]) == 0


def test_clean_prbs_checks_clean_and_one_flipped_bit_gives_three_mismatches():
    stream = measure.prbs7(7 + 2032)
    assert bitlevel.check_window(stream[:7], stream[7:]) == (0, 2032, 6)

    flipped = stream.copy()
    flipped[1000] ^= 1
    mismatches, run, _ = bitlevel.check_window(flipped[:7], flipped[7:])
    assert mismatches == 3
    assert run == 2032 - 1001


def test_check_window_needs_seven_bits_of_history():
    with pytest.raises(ValueError, match="history"):
        bitlevel.check_window([0] * 6, [1] * 20)


def test_clean_lane_counts_zero_and_locks():
    block = block_on(ideal_lane(), noise_v=1.5e-3)
    assert count(block) == 0
    assert block.read(STATUS) == COUNT_DONE | PRBS_LOCKED


def test_all_ones_and_all_zeros_saturate():
    block = block_on(ideal_lane())
    assert count(block, scan=-255) == 0xFFFF
    assert block.read(STATUS) == COUNT_DONE

    # all zeros predict themselves, so only the zero run saturates the window
    assert count(block, scan=255) == 0xFFFF
    assert block.read(STATUS) == COUNT_DONE | PRBS_LOCKED


def test_quiet_lane_saturates():
    block = block_on(ideal_lane())
    for k in range(5):
        block.write(TAP0 + k, 0)
    assert count(block) == 0xFFFF


def one_error_per_period():
    """A lane where only the highest zero of the PRBS period crosses the threshold."""
    data = lane(low_pass(300e6) * delay(BULK))
    phase = ideal_phase(data)
    bits = measure.prbs7(127)
    zeros = np.sort(BitLane(data, phase).period(RESET_TAPS, 16)[bits == 0])
    assert zeros[-1] - zeros[-2] > 1e-4
    threshold = (zeros[-1] + zeros[-2]) / 2
    return RegisterBlock(BitLane(data, phase, noise_v=0.0, slicer_offset_v=[threshold] * 4))


def test_errors_do_not_depend_on_the_start_of_a_127_word_window():
    block = one_error_per_period()
    counts = []
    for skip in (0, 1, 5, 30):
        for _ in range(skip):
            block.lane.cycle(block.codes())
        counts.append(count(block))
        assert (block.lane.cycles - 254) % 2 == 0
    assert counts == [16 * 3] * 4
    assert block.read(STATUS) == COUNT_DONE | PRBS_LOCKED


def test_errors_of_an_8_word_window_depend_on_its_start():
    # 128 bits hold one bit position of the period twice, so three starts in 127 count 4
    block = one_error_per_period()
    block.write(WINDOW, 8)
    counts = [count(block) for _ in range(127)]
    assert sorted(set(counts)) == [3, 4]
    assert counts.count(4) == 3


# registers

RESET_VALUES = {CONTROL: 0, STATUS: 0, TAP0: 0, TAP0 + 1: 24, TAP0 + 2: 0, TAP0 + 3: 0, TAP0 + 4: 0, DELAY: 16,
                TRIM0: 0, TRIM0 + 1: 0, TRIM0 + 2: 0, TRIM0 + 3: 0, H1: 0, SCAN: 0, ERRORS: 0, WINDOW: 127}


def test_reset_values_and_unmapped_addresses():
    block = block_on(ideal_lane())
    assert {address: block.read(address) for address in range(16)} == RESET_VALUES
    for address in range(0x10, 0x20):
        block.write(address, 0x1234)
        assert block.read(address) == 0
    assert {address: block.read(address) for address in range(16)} == RESET_VALUES


@pytest.mark.parametrize("address, data, expected", [
    (TAP0, 31, 31), (TAP0, 32, 31), (TAP0 + 2, 0x7FFF, 31), (TAP0 + 4, word(-31), word(-31)),
    (TAP0 + 1, word(-32), word(-31)), (TAP0 + 3, 0x8000, word(-31)), (TAP0, word(-5), word(-5)),
    (DELAY, 5, 5), (DELAY, 40, 31), (DELAY, word(-1), 0),
    (TRIM0, 63, 63), (TRIM0 + 1, 100, 63), (TRIM0 + 2, word(-64), word(-64)), (TRIM0 + 3, word(-100), word(-64)),
    (H1, 127, 127), (H1, 200, 127), (H1, word(-3), 0),
    (SCAN, 255, 255), (SCAN, 300, 255), (SCAN, word(-255), word(-255)), (SCAN, word(-300), word(-255)),
    (WINDOW, 0, 1), (WINDOW, 0xFFFF, 0xFFFF), (WINDOW, 8, 8),
    (CONTROL, 0xFFF0 | FREEZE, FREEZE), (CONTROL, 0xFFF0 | SHORT_CHANNEL, SHORT_CHANNEL), (ERRORS, 5, 0),
    (STATUS, 0x7F, 0),
])
def test_writes_saturate(address, data, expected):
    block = block_on(ideal_lane())
    block.write(address, data)
    assert block.read(address) == expected


def test_freeze_holds_the_codes_but_not_the_window():
    block = block_on(ideal_lane())
    block.write(CONTROL, FREEZE)
    for address in (TAP0, TAP0 + 1, DELAY, TRIM0 + 2, H1, SCAN):
        block.write(address, 7)
    block.write(WINDOW, 9)
    assert {address: block.read(address) for address in range(16)} == {**RESET_VALUES, CONTROL: FREEZE,
                                                                        WINDOW: 9}

    block.write(CONTROL, 0)
    block.write(TAP0, 7)
    assert block.read(TAP0) == 7


def test_thresholds_add_trim_h1_and_scan_per_slicer():
    block = block_on(ideal_lane())
    for k, trim in enumerate((5, -6, 7, -8)):
        block.write(TRIM0 + k, word(trim))
    block.write(H1, 20)
    block.write(SCAN, word(-3))
    assert block.codes().thresholds == (22, -29, 24, -31)


def test_window_past_the_clamp_is_flagged_and_fails():
    # an eye of +-350 mV stays error-free with slicer 0 clamped at +255
    block = block_on(ideal_lane(gain=1.0))
    block.write(TRIM0, 50)
    block.write(H1, 60)

    assert count(block, scan=145) == 0
    assert good_window(block)
    assert block.codes().thresholds[0] == 255

    assert count(block, scan=146) == 0
    assert block.read(STATUS) == COUNT_DONE | PRBS_LOCKED | CLAMPED
    assert block.codes().thresholds == (255, 86, 206, 86)
    assert not good_window(block)

    assert count(block, scan=0) == 0
    assert good_window(block)


def test_count_start_clears_the_window_flags_of_the_last_window():
    block = block_on(ideal_lane(gain=1.0))
    block.write(TRIM0, 50)
    block.write(H1, 60)
    count(block, scan=200)
    assert block.read(STATUS) & CLAMPED
    count(block, scan=0)
    assert block.read(STATUS) == COUNT_DONE | PRBS_LOCKED


# calibration

def calibrated(offsets_v, noise_v=1.5e-3, **options):
    data = ideal_lane(slicer_offset_v=np.asarray(offsets_v))
    block = block_on(data, noise_v=noise_v, **options)
    block.write(CONTROL, CAL_START)
    return block


def test_calibration_trims_a_known_offset_in_nominal_time():
    block = calibrated([0.0204] * 4, noise_v=0.0)
    assert block.read(STATUS) == CAL_DONE
    assert block.trims == [-21] * 4
    assert block.lane.cycles == bitlevel.CAL_NOMINAL_CYCLES == 432


@pytest.mark.parametrize("seed", [1, 2])
def test_calibration_trims_a_known_offset_through_noise(seed):
    block = calibrated([0.02, 0.02, 0.02, 0.02], seed=seed)
    assert block.read(STATUS) == CAL_DONE
    assert [block.read(TRIM0 + k) for k in range(4)] == [word(trim) for trim in block.trims]
    assert all(abs(trim + 20) <= 1 for trim in block.trims), block.trims


def test_calibration_trims_each_slicer_on_its_own():
    block = calibrated([-0.0305, 0.0105, 0.0455, -0.0115], noise_v=0.0)
    assert block.trims == [30, -11, -46, 11]


@pytest.mark.parametrize("slicer, offset, end", [(2, 0.1, -64), (1, -0.1, 63)])
def test_offset_out_of_reach_fails_with_the_trim_at_its_end(slicer, offset, end):
    offsets = [0.0] * 4
    offsets[slicer] = offset
    block = calibrated(offsets)
    assert block.read(STATUS) == CAL_DONE | CAL_FAIL
    assert block.trims[slicer] == end
    assert all(abs(trim) <= 1 for k, trim in enumerate(block.trims) if k != slicer)


def test_alternating_slicer_times_out_after_exactly_1728_cycles():
    block = calibrated([0.0] * 4, alternating_slicer=1)
    assert block.read(STATUS) == CAL_DONE | CAL_TIMEOUT
    assert block.lane.cycles == 1728
    assert block.trims[1] == -64
    assert abs(block.trims[0]) <= 1


def recorded_codes(block):
    """The list that every code set the lane runs from now on is appended to."""
    seen = []
    run = block.lane.run

    def recording(lane_codes, cycles):
        seen.append(lane_codes)
        return run(lane_codes, cycles)

    block.lane.run = recording
    return seen


def test_calibration_forces_taps_h1_and_scan_to_zero():
    block = block_on(ideal_lane(), noise_v=1.5e-3)
    block.write(H1, 30)
    block.write(SCAN, 100)
    block.write(TAP0 + 3, word(-9))
    seen = recorded_codes(block)
    block.write(CONTROL, CAL_START)
    assert block.read(STATUS) == CAL_DONE
    assert all(abs(trim) <= 1 for trim in block.trims)
    assert {lane_codes.taps for lane_codes in seen} == {(0, 0, 0, 0, 0)}
    assert all(-64 <= code <= 63 for lane_codes in seen for code in lane_codes.thresholds)
    assert block.codes().taps == (0, 24, 0, -9, 0)
    assert block.codes().thresholds[0] == block.trims[0] + 30 + 100


def test_cal_start_clears_the_last_calibration_flags():
    block = calibrated([0.0, 0.0, 0.1, 0.0])
    assert block.read(STATUS) & CAL_FAIL
    block.lane = BitLane(ideal_lane(), 1e-9)
    block.write(CONTROL, CAL_START)
    assert block.read(STATUS) == CAL_DONE


# short-channel mode

def short_lane(**changes):
    """Taps 3 and 4 see nothing, as with delay cells 3 and 4 powered down."""
    return lane(delay(BULK), signs=(1, 1, 1, 0, 0), en_long=0, **changes)


def long_taps_set(block):
    block.write(TAP0 + 3, 9)
    block.write(TAP0 + 4, word(-7))
    block.write(TAP0 + 2, 5)


def test_entering_the_short_channel_mode():
    block = block_on(short_lane())
    long_taps_set(block)
    block.write(CONTROL, SHORT_CHANNEL)
    assert block.read(CONTROL) == SHORT_CHANNEL
    assert block.read(STATUS) == RECAL
    assert [block.read(TAP0 + k) for k in range(5)] == [0, 24, 5, 0, 0]

    block.write(TAP0 + 3, 12)
    block.write(TAP0 + 4, word(-12))
    block.write(TAP0 + 2, word(-6))
    assert [block.read(TAP0 + k) for k in range(5)] == [0, 24, word(-6), 0, 0]
    assert block.codes() == LaneCodes(taps=(0, 24, -6, 0, 0), delay=16, thresholds=(0, 0, 0, 0), en_long=0)


def test_short_channel_calibration_clears_recal_and_keeps_the_mode():
    block = block_on(short_lane(slicer_offset_v=np.full(4, 0.0204)))
    block.write(CONTROL, SHORT_CHANNEL)
    seen = recorded_codes(block)
    block.write(CONTROL, SHORT_CHANNEL | CAL_START)
    assert block.read(STATUS) == CAL_DONE
    assert block.trims == [-21] * 4
    assert {(codes.taps, codes.en_long) for codes in seen} == {((0, 0, 0, 0, 0), 0)}

    # writes that carry the mode keep the calibration
    block.write(CONTROL, SHORT_CHANNEL | COUNT_START)
    block.write(CONTROL, SHORT_CHANNEL | FREEZE)
    assert block.read(STATUS) & (CAL_DONE | RECAL) == CAL_DONE
    assert block.read(CONTROL) == SHORT_CHANNEL | FREEZE
    assert block.codes().en_long == 0


def test_short_lane_counts_clean_in_the_mode():
    block = block_on(short_lane(), noise_v=1.5e-3)
    block.write(CONTROL, SHORT_CHANNEL)
    block.write(SCAN, 0)
    block.write(CONTROL, SHORT_CHANNEL | COUNT_START)
    assert block.read(ERRORS) == 0
    assert block.read(STATUS) == RECAL | COUNT_DONE | PRBS_LOCKED


@pytest.mark.parametrize("control", [0, FREEZE, COUNT_START])
def test_leaving_the_mode_asks_for_calibration_again(control):
    block = block_on(short_lane())
    block.write(CONTROL, SHORT_CHANNEL | CAL_START)
    assert block.read(STATUS) == CAL_DONE
    block.lane = BitLane(lane(delay(BULK)), ideal_phase(lane(delay(BULK))), noise_v=0.0)
    block.write(CONTROL, control)
    assert block.read(STATUS) & (CAL_BUSY | CAL_DONE | CAL_FAIL | CAL_TIMEOUT | RECAL) == RECAL
    assert block.codes().en_long == 1
    assert block.read(TAP0 + 3) == 0
    if not control & FREEZE:
        block.write(TAP0 + 3, 9)
        assert block.read(TAP0 + 3) == 9


def test_entering_the_mode_frozen_clears_taps_3_and_4():
    block = block_on(short_lane())
    long_taps_set(block)
    block.write(CONTROL, FREEZE)
    block.write(CONTROL, FREEZE | SHORT_CHANNEL)
    assert [block.read(TAP0 + k) for k in range(5)] == [0, 24, 5, 0, 0]


def test_a_change_of_mode_clears_the_last_calibration_flags():
    block = calibrated([0.0, 0.0, 0.1, 0.0])
    assert block.read(STATUS) == CAL_DONE | CAL_FAIL
    block.write(CONTROL, SHORT_CHANNEL)
    assert block.read(STATUS) == RECAL


def test_cal_start_in_the_write_that_changes_the_mode_calibrates_in_the_new_mode():
    block = block_on(short_lane())
    block.write(CONTROL, SHORT_CHANNEL | CAL_START)
    assert block.read(STATUS) == CAL_DONE
    assert block.read(CONTROL) == SHORT_CHANNEL


@pytest.mark.parametrize("data, control", [(lane(delay(BULK)), SHORT_CHANNEL), (short_lane(), 0)])
def test_mode_and_lane_data_must_agree(data, control):
    block = block_on(data)
    block.write(CONTROL, control)
    with pytest.raises(ValueError, match="short-channel mode must match"):
        block.write(CONTROL, control | COUNT_START)
    with pytest.raises(ValueError, match="short-channel mode must match"):
        block.write(CONTROL, control | CAL_START)


def test_short_lane_period_refuses_taps_3_and_4():
    data = short_lane()
    with pytest.raises(ValueError, match="taps 3 and 4"):
        BitLane(data, ideal_phase(data)).period([0, 24, 0, 3, 0], 16)


# bad input

def test_bad_bus_access_raises():
    block = block_on(ideal_lane())
    for address in (-1, 32, 1.0, True):
        with pytest.raises(ValueError, match="address"):
            block.read(address)
        with pytest.raises(ValueError, match="address"):
            block.write(address, 0)
    for data in (-1, 0x10000, 2.0, None):
        with pytest.raises(ValueError, match="write data"):
            block.write(TAP0, data)


@pytest.mark.parametrize("changes, message", [
    ({"taps": (0, 32, 0, 0, 0)}, "tap code"), ({"taps": (0, 0, 0, 0)}, "5 tap codes"),
    ({"delay": 32}, "delay code"), ({"thresholds": (0, 0, 256, 0)}, "threshold code"),
    ({"thresholds": (0, 0, 0)}, "4 threshold codes"), ({"thresholds": 5}, "sequences"),
    ({"en_long": 0, "taps": (0, 24, 0, 1, 0)}, "taps 3 and 4"), ({"en_long": 0, "taps": (0, 24, 0, 0, -1)}, "taps 3"),
    ({"en_long": 2}, "en_long"), ({"en_long": True}, "en_long"),
])
def test_bad_codes_raise(changes, message):
    fields = {"taps": RESET_TAPS, "delay": 16, "thresholds": (0, 0, 0, 0), **changes}
    with pytest.raises(ValueError, match=message):
        LaneCodes(**fields)


def test_bad_lane_input_raises():
    data = ideal_lane()
    broken = dataclasses.replace(data)
    broken.threshold_step_v = -1e-3
    for arguments, message in (((broken, 1e-9), "threshold_step_v"), (("lane", 1e-9), "LaneData"),
                               ((data, float("nan")), "phase_s")):
        with pytest.raises(ValueError, match=message):
            BitLane(*arguments)
    for options, message in (({"noise_v": -1e-3}, "noise_v"), ({"slicer_offset_v": [0.0] * 3}, "slicer_offset_v"),
                             ({"alternating_slicer": 4}, "alternating_slicer"), ({"seed": -1}, "seed")):
        with pytest.raises(ValueError, match=message):
            BitLane(data, 1e-9, **options)
    with pytest.raises(ValueError, match="LaneCodes"):
        BitLane(data, 1e-9).cycle({"taps": RESET_TAPS, "delay": 16})
    with pytest.raises(ValueError, match="BitLane"):
        RegisterBlock(data)
