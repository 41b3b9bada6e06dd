"""Training runs of the firmware on the bit-level model of synthetic lanes."""

import dataclasses
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rxlane import bitlevel, firmware, measure, model, training
from rxlane.bitlevel import (CAL_DONE, CLAMPED, COUNT_DONE, COUNT_START, CONTROL, ERRORS, FREEZE, PRBS_LOCKED, RECAL,
                             SHORT_CHANNEL, STATUS)
from test_model import BULK, STEP, AMPLITUDE, delay, gaussian, lane, low_pass, tunable_cell

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
EYE_BITS = measure.prbs7(model.LEAD_IN + 3 * 127)


@pytest.fixture(scope="module", autouse=True)
def program():
    subprocess.run(["make", "-s", "firmware"], cwd=ROOT, check=True)


def lossy_lane(**changes):
    """Main cursor near 58 mV and first post-cursor 37 mV, so the eye is closed at the reset codes."""
    return lane(0.3 * low_pass(150e6) * delay(BULK), gain=1.5, **changes)


def eye(data, result):
    codes = {"taps": result["taps"], "delay": result["delay"], "h1": result["h1"]}
    return model.noiseless_eye(data, codes, EYE_BITS, result["phase_s"])


def frozen_window(result):
    block = result["block"]
    mode = 0 if result["en_long"] else SHORT_CHANNEL
    assert block.read(CONTROL) == FREEZE | mode
    block.write(CONTROL, FREEZE | COUNT_START | mode)
    return block.read(ERRORS), block.read(STATUS) & (COUNT_DONE | PRBS_LOCKED | CLAMPED)


def threshold_sums(result):
    return [trim + sign * result["h1"] + result["scan"] for trim, sign in zip(result["trims"], model.SLICER_SIGN)]


@pytest.fixture(scope="module")
def lossy():
    data = lossy_lane()
    return data, training.train(data)


def test_training_opens_a_closed_eye(lossy):
    data, result = lossy
    reset_phase = model.peak_phase(data, model.RESET_CODES["taps"], model.RESET_CODES["delay"])
    assert model.noiseless_eye(data, model.RESET_CODES, EYE_BITS, reset_phase) < -0.05

    assert result["status"] == "trained"
    assert eye(data, result) > 0.03
    assert result["scan_width"] > 30
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def test_training_result_holds_the_applied_thresholds(lossy):
    _, result = lossy
    assert result["thresholds"] == threshold_sums(result)
    assert result["reset_phase_s"] == pytest.approx(result["phase_s"], abs=model.RETRAIN_S)
    assert not result["retrained"]
    assert result["trace"][0][0] == "H1"
    assert result["block"].codes().thresholds == tuple(result["thresholds"])
    assert result["en_long"] == 1 and result["block"].codes().en_long == 1


def test_scan_centres_a_path_offset():
    # 25 mV at the tap inputs is 29 mV at the TIA output through TAP1 = +24 alone
    data = lane(0.25 * low_pass(250e6) * delay(BULK), gain=1.5)
    result = training.train(data, tap_input_offset_v=0.025)
    offset_v = 0.025 * model._weights(data, result["taps"]).sum()
    assert offset_v > 0.02
    assert result["scan"] * data.threshold_step_v == pytest.approx(offset_v, abs=2e-3)
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def test_training_100_ps_off_the_peak_climbs_out_and_retrains(lossy):
    data, at_peak = lossy
    result = training.train(data, phase_offset_s=100e-12)
    assert result["retrained"]
    assert result["reset_phase_s"] == pytest.approx(at_peak["reset_phase_s"] + 100e-12, abs=1e-15)
    names = [name for name, _, _ in result["trace"]]
    passes = [name for k, name in enumerate(names) if k == 0 or names[k - 1] != name]
    assert passes == 2 * ["H1", "TAP1", "TAP0", "TAP2", "TAP3", "TAP4", "DELAY"] + ["H1"]
    assert eye(data, result) > 0.03
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def test_firmware_alone_trains_100_ps_off_the_peak():
    data = lossy_lane()
    phase = model.peak_phase(data, model.RESET_CODES["taps"], model.RESET_CODES["delay"]) + 100e-12
    block = bitlevel.RegisterBlock(bitlevel.BitLane(data, phase))
    result = firmware.run_firmware(block, trace=True)
    assert result.status == "trained"
    assert result.scan_width > 30
    block.write(CONTROL, FREEZE | COUNT_START)
    assert block.read(ERRORS) == 0


def test_eye_wider_than_the_threshold_range_keeps_h1_inside_it():
    # The eye is +-280 mV and slicer 0 trims to +50, so every unclamped window is error-free and
    # only the clamp limits the scan. Each H1 step narrows the unclamped run by two.
    data = lane(low_pass(600e6) * delay(BULK), gain=1.2, slicer_offset_v=np.array([-0.05, 0.0, 0.0, 0.0]))
    result = training.train(data)
    assert eye(data, result) / 2 > 0.255

    assert result["h1"] == 0
    sums = [trim + sign * result["h1"] for trim, sign in zip(result["trims"], model.SLICER_SIGN)]
    assert result["scan_width"] == 511 - (max(sums) - min(sums))
    half = (result["scan_width"] - 1) // 2
    assert all(-255 <= total - half and total + half <= 255 for total in threshold_sums(result))
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


@pytest.mark.parametrize("options, status", [({"slicer_offset_v": [0.0, 0.0, 0.1, 0.0]}, "cal_fail"),
                                             ({"alternating_slicer": 3}, "cal_timeout")])
def test_failed_training_raises(options, status):
    with pytest.raises(RuntimeError, match=status):
        training.train(lossy_lane(), **options)


# short-channel mode

def short_trace_lane(**changes):
    """A shorter trace than lossy_lane, with nothing on taps 3 and 4 as with delay cells 3 and 4 powered down.

    The three taps open its eye from about 30 to 160 mV.
    """
    return lane(0.4 * low_pass(250e6) * delay(BULK), gain=1.5, signs=(1, 1, 1, 0, 0), en_long=0, **changes)


def passes(result):
    names = [name for name, _, _ in result["trace"]]
    return [name for k, name in enumerate(names) if k == 0 or names[k - 1] != name]


@pytest.fixture(scope="module")
def short_trace():
    data = short_trace_lane()
    return data, training.train(data)


def test_short_channel_training_searches_three_taps(short_trace):
    data, result = short_trace
    assert result["status"] == "trained"
    assert result["en_long"] == 0
    assert result["taps"][3:] == [0, 0]
    assert passes(result) == ["H1", "TAP1", "TAP0", "TAP2", "DELAY", "H1"]
    assert eye(data, result) > 0.12
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def test_short_channel_training_leaves_the_block_calibrated_in_the_mode(short_trace):
    _, result = short_trace
    block = result["block"]
    assert block.read(STATUS) & (CAL_DONE | RECAL) == CAL_DONE
    assert block.codes().en_long == 0
    assert block.codes().taps[3:] == (0, 0)


def test_short_channel_retraining_keeps_the_mode(short_trace):
    data, _ = short_trace
    result = training.train(data, phase_offset_s=100e-12)
    assert result["retrained"]
    assert passes(result) == 2 * ["H1", "TAP1", "TAP0", "TAP2", "DELAY"] + ["H1"]
    assert result["taps"][3:] == [0, 0]
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def synthetic_short_tt():
    """Synthetic: the stored tt lane, taken with en_long high, with the inputs of taps 3 and 4 scaled by 1e-3."""
    data = model.LaneData.load(ROOT / "tests" / "cases" / "lane_data_tt.npz")
    short = dataclasses.replace(data, tap_inputs=data.tap_inputs.copy(), en_long=0)
    short.tap_inputs[:, list(model.LONG_TAPS)] *= 1e-3
    return short


def test_short_channel_training_on_the_synthetic_tt_lane():
    data = synthetic_short_tt()
    result = training.train(data)
    assert result["status"] == "trained"
    assert result["taps"][3:] == [0, 0] and result["en_long"] == 0
    assert eye(data, {**result, "en_long": 0}) > 0.05
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def test_short_channel_training_on_the_stored_short_lane():
    data = model.LaneData.load(ROOT / "tests" / "cases" / "lane_data_short_tt.npz")
    assert data.en_long == 0
    result = training.train(data)
    assert result["taps"][3:] == [0, 0] and result["en_long"] == 0
    assert passes(result)[:6] == ["H1", "TAP1", "TAP0", "TAP2", "DELAY", "H1"]
    assert eye(data, result) > 0.1
    assert frozen_window(result) == (0, COUNT_DONE | PRBS_LOCKED)


def test_firmware_in_the_wrong_mode_for_the_data_raises():
    data = short_trace_lane()
    phase = model.peak_phase(data, model.RESET_CODES["taps"], model.RESET_CODES["delay"])
    block = bitlevel.RegisterBlock(bitlevel.BitLane(data, phase))
    with pytest.raises(ValueError, match="short-channel mode must match"):
        firmware.run_firmware(block)


# search behaviour on lanes with a known answer

def test_h1_lands_on_a_known_first_post_cursor():
    # tap 1 alone carries a post-cursor of 0.3 of the main cursor, 33.75 mV at full scale
    channel = gaussian(5e9) * delay(BULK) * (1 + 0.3 * delay(UI))
    result = training.train(lane(channel, signs=(0, 1, 0, 0, 0)), noise_v=0.0)
    post_cursor = 0.3 * AMPLITUDE * 0.25 * result["taps"][1] / 31
    assert result["taps"][1] >= 24
    assert abs(result["h1"] * STEP - post_cursor) <= 2 * STEP


def test_ties_keep_the_current_code():
    # tap 4 sees nothing and the cells do not depend on the delay code; noise would break the ties
    result = training.train(lane(0.3 * low_pass(150e6) * delay(BULK), gain=1.5, signs=(1, 1, 1, 1, 0)),
                            noise_v=0.0)
    assert result["taps"][4] == 0
    assert result["delay"] == 16


def test_training_runs_again_when_the_peak_moves():
    result = training.train(lossy_lane(cell=tunable_cell))
    assert result["retrained"]
    assert abs(result["phase_s"] - result["reset_phase_s"]) > 25e-12


def test_no_second_training_when_the_peak_stays():
    channel = gaussian(5e9) * delay(BULK) * (1 + 0.3 * delay(UI))
    result = training.train(lane(channel, signs=(0, 1, 0, 0, 0)), noise_v=0.0)
    assert not result["retrained"]
    assert abs(result["phase_s"] - result["reset_phase_s"]) <= 25e-12


def test_trims_cancel_the_slicer_offsets():
    channel = gaussian(5e9) * delay(BULK) * (1 + 0.3 * delay(UI))
    offsets = np.array([5e-3, -12.6e-3, 40e-3, -0.1e-3])
    result = training.train(lane(channel, signs=(0, 1, 0, 0, 0), slicer_offset_v=offsets), noise_v=0.0)
    assert all(abs(trim + offset / STEP) <= 1 for trim, offset in zip(result["trims"], offsets))
    assert result["thresholds"] == threshold_sums(result)
