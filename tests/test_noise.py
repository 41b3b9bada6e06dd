"""Known answers for the TIA output noise and the model's eye at the measured noise."""

from pathlib import Path

import numpy as np
import pytest

from rxlane import model, spice, stateye
from rxlane.blocks import noise

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
GRID = np.logspace(6, 10, 81)


# integration

def test_white_noise():
    density = np.full(GRID.size, 10e-9)
    assert noise.integrated_rms(GRID, density) == pytest.approx(10e-9 * np.sqrt(1e10 - 1e6), rel=1e-9)


def test_flicker_noise():
    # density^2 = K / f integrates to K ln(f2 / f1)
    density = np.sqrt(1e-9 / GRID)
    assert noise.integrated_rms(GRID, density) == pytest.approx(np.sqrt(1e-9 * np.log(1e4)), rel=1e-9)


def test_single_pole():
    corner_hz = 300e6
    density = 5e-9 / np.sqrt(1 + (GRID / corner_hz) ** 2)
    expected = 5e-9 * np.sqrt(corner_hz * (np.arctan(1e10 / corner_hz) - np.arctan(1e6 / corner_hz)))
    assert noise.integrated_rms(GRID, density) == pytest.approx(expected, rel=2e-3)


def test_density_is_squared_before_the_sum():
    density = np.full(GRID.size, 10e-9)
    assert noise.integrated_rms(GRID, 2 * density) == pytest.approx(2 * noise.integrated_rms(GRID, density))


@pytest.mark.parametrize("change", ["nan", "negative", "short", "order"])
def test_garbled_spectrum_fails(change):
    freq, density = GRID.copy(), np.full(GRID.size, 1e-8)
    if change == "nan":
        density[10] = np.nan
    elif change == "negative":
        density[10] = -1e-8
    elif change == "short":
        density = density[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, density)


# a noise run with a known answer

# Two 10 kohm resistors, each with 1 pF, one on each output: each side carries 4kTR over a single pole.
RC_PAIR = """
vtxp in 0 dc 0 ac 1
rp in tiap 10k
cp tiap 0 1p
rn 0 tian 10k
cn tian 0 1p
"""


@pytest.fixture(scope="module")
def corner():
    return spice.Corner.local("tt", ROOT / "build" / "work" / "noise" / "tests", cells=["rx_term"])


def test_noise_run_of_a_known_pair(corner):
    result = noise.characterise(corner, RC_PAIR)
    temperature = corner.temp + 273.15
    pole = 1 / (2 * np.pi * 10e3 * 1e-12)
    side = 4 * BOLTZMANN * temperature * 10e3 * pole * (np.arctan(1e10 / pole) - np.arctan(1e6 / pole))
    assert result["tia_noise_v"] == pytest.approx(np.sqrt(2 * side), rel=0.01)
    assert result["onoise_total_v"] == pytest.approx(result["tia_noise_v"], rel=0.01)


def test_noise_deck_keeps_klu_off():
    deck = noise.noise_deck(RC_PAIR)
    assert ".options sparse" in deck
    assert "noise v(tiap,tian) vtxp dec 20 1e+06 1e+10" in deck


def test_noise_run_without_an_output_or_the_source_fails(corner):
    with pytest.raises(ValueError, match="tian"):
        noise.characterise(corner, RC_PAIR.replace("tian", "other"))
    with pytest.raises(spice.SimulationError):
        noise.characterise(corner, RC_PAIR.replace("vtxp", "vother"))


# the model's eye

@pytest.fixture(scope="module")
def lane():
    return model.LaneData.load(ROOT / "tests" / "cases" / "lane_data_tt.npz")


# the reset taps at the phase of their best eye
CODES = {"taps": [0, 24, 0, 0, 0], "delay": 16, "h1": 20, "phase_s": 1.54e-9}


def test_eye_at_the_specification_noise_is_the_statistical_eye(lane):
    expected = stateye.statistical_eye(lane, CODES, CODES["phase_s"])["height_v"]
    assert noise.model_eye_v(lane, CODES, stateye.NOISE_V) == pytest.approx(expected, abs=1e-9)


def test_noise_is_given_in_volts_and_lowers_the_eye(lane):
    quiet = noise.model_eye_v(lane, CODES, 1e-3)
    loud = noise.model_eye_v(lane, CODES, 3e-3)
    assert loud < quiet
    cursors, slopes = stateye.cursors_and_slopes(lane, CODES["taps"], CODES["delay"], CODES["phase_s"])
    assert quiet == pytest.approx(stateye.eye_height(cursors, slopes, 20 * lane.threshold_step_v, noise_v=1e-3))


def test_eye_with_garbled_noise_or_codes_fails(lane):
    with pytest.raises(ValueError):
        noise.model_eye_v(lane, CODES, float("nan"))
    with pytest.raises(ValueError):
        noise.model_eye_v(lane, CODES, -1e-3)
    with pytest.raises(ValueError, match="phase_s"):
        noise.model_eye_v(lane, {key: value for key, value in CODES.items() if key != "phase_s"}, 1.5e-3)
