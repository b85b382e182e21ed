"""Known-answer tests of the VCO tuning point that starts the loop runs near lock."""

import numpy as np
import pytest

from omega.loop import tuning_point
from omega.spice import SimulationError

GRID = np.linspace(0.1, 1.1, 6)


def test_linear_curve():
    freqs = 20e6 + 50e6 * (GRID - 0.1)
    assert tuning_point(GRID, freqs, 40e6) == pytest.approx(0.5, abs=1e-9)


def test_flat_floor_below_the_knee():
    # floor of 20 MHz up to 0.3 V, then 100 MHz/V
    freqs = 20e6 + 100e6 * np.maximum(GRID - 0.3, 0.0)
    freqs[1] -= 0.1e6
    assert tuning_point(GRID, freqs, 40e6) == pytest.approx(0.5, abs=1e-9)


def test_falling_curve_fails():
    freqs = 70e6 - 50e6 * (GRID - 0.1)
    with pytest.raises(SimulationError, match="does not rise"):
        tuning_point(GRID, freqs, 40e6)


@pytest.mark.parametrize("target", [10e6, 90e6])
def test_target_out_of_reach_fails(target):
    freqs = 20e6 + 50e6 * (GRID - 0.1)
    with pytest.raises(SimulationError, match="spans"):
        tuning_point(GRID, freqs, target)
