"""Known answers for the delay line's pulse comparison."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import line_pulse, spice  # noqa: E402

TIME = np.arange(0, 4e-9, 1e-12)


def bump(centre_s, width_s=100e-12):
    return np.exp(-0.5 * ((TIME - centre_s) / width_s) ** 2)


@pytest.mark.parametrize("delay_ps", [-30, 0, 16, 40])
def test_shift_of_a_delayed_pulse(delay_ps):
    real = bump(2e-9 + delay_ps * 1e-12)
    assert line_pulse.best_shift_ps(TIME, real, bump(2e-9), 1e-9, 3e-9) == pytest.approx(delay_ps, abs=1)


def test_shift_sign_follows_which_wave_is_late():
    early, late = bump(2e-9), bump(2.03e-9)
    assert line_pulse.best_shift_ps(TIME, late, early, 1e-9, 3e-9) == pytest.approx(30, abs=1)
    assert line_pulse.best_shift_ps(TIME, early, late, 1e-9, 3e-9) == pytest.approx(-30, abs=1)


def test_garbled_waves_fail():
    garbled = bump(2e-9)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        line_pulse.best_shift_ps(TIME, garbled, bump(2e-9), 1e-9, 3e-9)
    with pytest.raises(ValueError):
        line_pulse.best_shift_ps(TIME, bump(2e-9)[:-1], bump(2e-9), 1e-9, 3e-9)
    with pytest.raises(ValueError):
        line_pulse.best_shift_ps(TIME, bump(2e-9), bump(2e-9), 3e-9, 3.001e-9)


def test_codes_read_from_a_lane_log():
    log = "\n".join([f"tap{k}_code = {k - 2}" for k in range(5)] + [f"threshold{k}_code = {10 * k}" for k in range(4)]
                    + ["delay_code = 9", "errors = 0"])
    codes = line_pulse.trained_codes(log)
    assert codes == {"taps": [-2, -1, 0, 1, 2], "thresholds": [0, 10, 20, 30], "delay": 9}


def test_log_without_the_codes_fails():
    with pytest.raises(spice.SimulationError):
        line_pulse.trained_codes("errors = 0\n")


def test_folder_without_a_corner_name_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        line_pulse.run(tmp_path / "nokit")


def test_compare_of_identical_waves_is_unity():
    grid = line_pulse.bench.TX_START + np.arange(0, len(line_pulse.PATTERN) * 500e-12, 5e-12)
    waves = np.zeros((grid.size, len(line_pulse.NODES)))
    for n in np.nonzero(line_pulse.PATTERN)[0]:
        start = line_pulse.bench.TX_START + n * 500e-12
        waves += np.exp(-0.5 * ((grid - start - 300e-12) / 150e-12) ** 2)[:, None]
    figures = line_pulse.compare(grid, 1.1 * waves, waves)
    for node in line_pulse.NODES:
        assert figures[node]["peak_ratio"] == pytest.approx(1.1, rel=1e-6)
        assert figures[node]["shift_ps"] == 0
        assert figures[node]["long_run_ratio"] == pytest.approx(1.1, rel=1e-6)
