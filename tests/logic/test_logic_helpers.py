"""Known answers for the logic bench's pin decoding, word check, reset-test reading and short-channel lane input."""

import dataclasses

import numpy as np
import pytest

from cocotb_pins import from_sign_magnitude, pin_codes, prbs_mismatches, signed16
from rxlane import measure, model
from rxlane.logic_bench import DATA, SHORT_DATA, BenchError, short_data, unknown_outputs


def sign_magnitude(value, width):
    return (1 << (width - 1) if value < 0 else 0) | abs(value)


def test_sign_magnitude_codes():
    assert from_sign_magnitude(0b000101, 6) == 5
    assert from_sign_magnitude(0b100101, 6) == -5
    assert from_sign_magnitude(0b100000, 6) == 0
    assert from_sign_magnitude(0x1FF, 9) == -255
    assert from_sign_magnitude(0x0FF, 9) == 255


def test_pin_codes_keep_each_slot_in_place():
    taps = [3, -7, 31, -31, 12]
    thresholds = [255, -255, 17, -1]
    tap_dac = sum(sign_magnitude(code, 6) << 6 * k for k, code in enumerate(taps))
    thr_dac = sum(sign_magnitude(code, 9) << 9 * k for k, code in enumerate(thresholds))
    assert pin_codes(tap_dac, thr_dac) == (taps, thresholds)
    assert pin_codes(0, 0) == ([0] * 5, [0] * 4)


def test_signed16():
    assert signed16(0xFFE1) == -31
    assert signed16(0x001F) == 31
    assert signed16(0x8000) == -32768


def test_prbs_word_check():
    sent = measure.prbs7(300)
    assert prbs_mismatches(sent[40:]) == 0

    flipped = sent[40:].copy()
    flipped[100] ^= 1
    assert prbs_mismatches(flipped) == 1

    # each 16-bit word taken newest bit first
    reversed_words = sent[:288].reshape(-1, 16)[:, ::-1].ravel()
    assert prbs_mismatches(reversed_words) > 50

    assert prbs_mismatches(np.zeros(64, dtype=int)) == 64
    with pytest.raises(ValueError):
        prbs_mismatches([1, 0, 1])
    with pytest.raises(ValueError):
        prbs_mismatches([2] * 20)


def test_unknown_outputs_line():
    assert unknown_outputs("reset released\nunknown_outputs = 0\n") == 0
    assert unknown_outputs("unknown_outputs = 37\n") == 37
    for text in ("", "unknown_outputs = x\n", "unknown_outputs = 3x\n",
                 "unknown_outputs = 1\nunknown_outputs = 0\n"):
        with pytest.raises(BenchError):
            unknown_outputs(text)



# short-channel lane

@pytest.fixture(scope="module")
def stored():
    return model.LaneData.load(DATA)


def test_short_data_takes_the_stored_short_lane():
    short = short_data(SHORT_DATA)
    assert short.en_long == 0 and short.corner == "tt"


def test_short_data_takes_a_lane_taken_with_en_long_low(tmp_path, stored):
    path = tmp_path / "short.npz"
    dataclasses.replace(stored, en_long=0).save(path)
    short = short_data(path)
    assert short.en_long == 0
    assert np.array_equal(short.tap_inputs, stored.tap_inputs)


def test_short_data_refuses_a_lane_taken_with_en_long_high(tmp_path, stored):
    path = tmp_path / "long.npz"
    stored.save(path)
    with pytest.raises(BenchError, match="en_long 1"):
        short_data(path)


@pytest.mark.parametrize("content", [None, b"not a lane"])
def test_short_data_refuses_a_missing_or_garbled_file(tmp_path, content):
    path = tmp_path / "short.npz"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(BenchError, match="missing" if content is None else "not a stored lane"):
        short_data(path)
