import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from characterise import CELLS, CharacterisationError, feedthrough, held_on_sine, sampler_aperture  # noqa: E402

FREQUENCY = 250e6
LEVEL, AMPLITUDE = 0.35, 0.22
GATES = 1.1e-9 + 0.4e-9 * np.arange(CELLS)
GAINS = 1.0658 - 1e-6 * np.arange(CELLS)
PEDESTALS = -0.012 - 1e-4 * np.arange(CELLS)
SLOPE, CURVATURE = -0.022, 0.019
POLES = np.linspace(1.79e9, 6.1e9, CELLS)          # 89 ps of lag at cell 0 to 26 ps at cell 15


def sampled(aperture, poles=POLES):
    """Held levels of a sampler that opens aperture after each gate's fall."""
    return held_on_sine(GATES + aperture, GAINS, PEDESTALS, SLOPE, CURVATURE, poles, LEVEL, AMPLITUDE)


def fit(held, poles=POLES, gates=GATES):
    return sampler_aperture(gates, held, GAINS, PEDESTALS, SLOPE, CURVATURE, poles, LEVEL, AMPLITUDE)


# MODEL'S HELD LEVEL
def test_a_slow_pole_lags_and_attenuates_the_held_sine():
    # The pole's lag at 250 MHz, 1 / (2 pi 250 MHz) atan(250 MHz / pole), is 89 ps for a 1.79 GHz pole.
    times = np.full(CELLS, 1e-9)                    # the sine's peak, where a lag reads low
    slow = held_on_sine(times, np.ones(CELLS), np.zeros(CELLS), 0, 0, np.full(CELLS, 1.79e9), LEVEL, AMPLITUDE)
    lag = math.atan(250e6 / 1.79e9) / (2 * math.pi * 250e6)
    assert lag == pytest.approx(88.4e-12, abs=0.5e-12)
    expected = LEVEL + AMPLITUDE * math.cos(2 * math.pi * 250e6 * lag) ** 2
    assert slow == pytest.approx(np.full(CELLS, expected), abs=1e-9)


# APERTURE
@pytest.mark.parametrize("aperture", [-21e-12, -42e-12, 15e-12, 0.0])
def test_the_aperture_of_a_known_sampler_is_found(aperture):
    found, residual = fit(sampled(aperture))
    assert found == pytest.approx(aperture, abs=0.05e-12)
    assert np.max(np.abs(residual)) < 1e-7


def test_an_error_in_one_cell_moves_the_aperture_by_its_weight():
    held = sampled(-21e-12)
    rising = int(np.argmin(np.abs(np.sin(2 * math.pi * FREQUENCY * GATES))))    # a cell near a zero crossing
    held[rising] += 1e-3
    found, residual = fit(held)
    assert found != pytest.approx(-21e-12, abs=0.05e-12)
    assert abs(found + 21e-12) < 2e-12
    assert np.argmax(np.abs(residual)) == rising


def test_the_poles_are_not_read_as_aperture():
    # Held levels of slow poles fitted with the model's own poles give the true aperture; fitted with no lag,
    # the lag would be read as an early opening of about 90 ps at cell 0.
    held = sampled(-21e-12)
    fast = np.full(CELLS, 1e15)
    found_fast, _ = fit(held, poles=fast)
    assert found_fast < -40e-12
    found, _ = fit(held)
    assert found == pytest.approx(-21e-12, abs=0.05e-12)


def test_late_gates_read_as_an_early_opening():
    held = sampled(-21e-12)
    found, _ = fit(held, gates=GATES + 10e-12)
    assert found == pytest.approx(-31e-12, abs=0.05e-12)


def test_cells_at_the_peaks_alone_fail():
    peaks = 1e-9 + 4e-9 * np.arange(CELLS)
    held = held_on_sine(peaks, GAINS, PEDESTALS, SLOPE, CURVATURE, np.full(CELLS, 1e15), LEVEL, AMPLITUDE)
    with pytest.raises(CharacterisationError):
        sampler_aperture(peaks, held, GAINS, PEDESTALS, SLOPE, CURVATURE, np.full(CELLS, 1e15), LEVEL, AMPLITUDE)


def test_held_levels_that_do_not_follow_the_sine_fail():
    with pytest.raises(CharacterisationError):
        fit(LEVEL - sampled(0.0) + LEVEL)


@pytest.mark.parametrize("change", ["short", "nan", "pole"])
def test_a_missing_or_garbled_input_fails(change):
    held, poles = sampled(-21e-12), POLES.copy()
    if change == "short":
        held = held[:-1]
    elif change == "nan":
        held[3] = np.nan
    else:
        poles[5] = 0.0
    with pytest.raises(CharacterisationError):
        fit(held, poles=poles)


# FEEDTHROUGH
# Held at 0.3 V, then a 0.1 V pin step with 0.8 to 1.2 % through the switch.
HELD = np.full(CELLS, 0.3) + 1e-4 * np.arange(CELLS)
FED = np.linspace(0.008, 0.012, CELLS)


def test_the_feedthrough_of_each_cell_is_found():
    assert feedthrough(HELD, HELD + 0.1 * FED, 0.1) == pytest.approx(FED, abs=1e-9)


def test_a_falling_step_gives_the_same_feedthrough():
    assert feedthrough(HELD, HELD - 0.1 * FED, -0.1) == pytest.approx(FED, abs=1e-9)


def test_levels_in_the_wrong_order_read_as_a_negative_feedthrough():
    assert feedthrough(HELD + 0.1 * FED, HELD, 0.1) == pytest.approx(-FED, abs=1e-9)


@pytest.mark.parametrize("change", ["short", "nan", "no_step"])
def test_a_missing_or_garbled_step_fails(change):
    held, fed, pin_step = HELD.copy(), HELD + 0.1 * FED, 0.1
    if change == "short":
        fed = fed[:-1]
    elif change == "nan":
        held[2] = np.nan
    else:
        pin_step = 0.001
    with pytest.raises(CharacterisationError):
        feedthrough(held, fed, pin_step)
