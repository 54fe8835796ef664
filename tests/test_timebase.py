import numpy as np
import pytest

from yellow_ramp.sinefit import fit_sine
from yellow_ramp.timebase import CELLS, TimeBaseError, fixed_pattern, measure_time_offsets

FREQUENCY = 250e6
STEP = 400e-12
CELL = np.arange(CELLS)

# a pattern of about 10 ps rms, given with a mean and a trend that the calibration must leave out
RAW_OFFSETS = 1e-12 * np.array([4.0, -12.5, 8.0, 15.0, -3.0, -9.5, 0.5, 11.0,
                                -16.0, 6.5, -2.0, 13.5, -7.0, 2.5, -10.0, 5.0]) + 3e-12 + 0.8e-12 * CELL
PATTERN = fixed_pattern(RAW_OFFSETS)
TREND = np.polyfit(CELL, RAW_OFFSETS, 1)[0]


def capture(phase, offsets=RAW_OFFSETS, amplitude=100.0, offset=128.0, step=STEP):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * (step * CELL + offsets) + phase)


def test_fixed_pattern_removes_a_line():
    line = 7.0 - 0.3 * CELL
    wiggle = np.where(CELL % 2 == 0, 1.0, -1.0)
    assert np.allclose(fixed_pattern(line + wiggle), fixed_pattern(wiggle), atol=1e-12)
    assert np.allclose(fixed_pattern(line), 0.0, atol=1e-12)
    assert np.sqrt(np.mean(fixed_pattern(wiggle) ** 2)) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("times", [np.zeros(15), np.zeros(17), [np.nan] + [0.0] * 15, np.zeros((2, 16))])
def test_fixed_pattern_of_bad_times_fails(times):
    with pytest.raises(TimeBaseError):
        fixed_pattern(times)


def test_known_offsets_are_recovered():
    timebase = measure_time_offsets([capture(0.4), capture(0.4 + np.pi / 2)], FREQUENCY, STEP)
    assert np.max(np.abs(timebase.offsets - PATTERN)) < 0.01e-12
    assert abs(np.mean(timebase.offsets)) < 1e-18
    assert abs(np.sum(timebase.offsets * (CELL - CELL.mean()))) < 1e-17
    assert timebase.amplitude == pytest.approx(100.0, abs=1e-6)
    assert timebase.residual_rms < 1e-6


def test_trend_goes_into_the_step():
    timebase = measure_time_offsets([capture(1.0), capture(1.0 + np.pi / 2)], FREQUENCY, STEP)
    assert TREND > 0.5e-12
    assert timebase.step == pytest.approx(STEP + TREND, abs=1e-17)


def test_offsets_of_either_sign_and_size_are_told_apart():
    # a sign error, or a factor of two, would miss by 10 ps rms or more
    for factor in (1.0, -1.0, 2.0, 0.5):
        timebase = measure_time_offsets([capture(2.0, factor * RAW_OFFSETS),
                                         capture(2.0 - np.pi / 2, factor * RAW_OFFSETS)], FREQUENCY, STEP)
        assert np.max(np.abs(timebase.offsets - factor * PATTERN)) < 0.02e-12


def test_correction_brings_an_other_event_to_its_quantization():
    rng = np.random.default_rng(7)
    captures = [np.round(capture(phase) + rng.normal(0, 0.3, CELLS)) for phase in (0.3, 0.3 + np.pi / 2)]
    timebase = measure_time_offsets(captures, FREQUENCY, STEP)
    assert np.sqrt(np.mean((timebase.offsets - PATTERN) ** 2)) < 3.5e-12

    evaluation = np.round(capture(1.1) + rng.normal(0, 0.3, CELLS))
    plain = fit_sine(evaluation, FREQUENCY, STEP)
    corrected = fit_sine(evaluation, FREQUENCY, STEP, time_offsets=timebase.offsets)
    wrong_sign = fit_sine(evaluation, FREQUENCY, STEP, time_offsets=-timebase.offsets)
    doubled = fit_sine(evaluation, FREQUENCY, STEP, time_offsets=2 * timebase.offsets)
    assert plain.residual_rms > 1.0
    assert corrected.residual_rms < 0.6
    assert wrong_sign.residual_rms > 1.5 * plain.residual_rms
    assert doubled.residual_rms > 2 * corrected.residual_rms
    assert corrected.step == pytest.approx(STEP + TREND, rel=0.005)
    assert corrected.amplitude == pytest.approx(100.0, rel=0.01)


def test_three_events_are_used():
    timebase = measure_time_offsets([capture(0.0), capture(2.1), capture(4.2)], FREQUENCY, STEP)
    assert np.max(np.abs(timebase.offsets - PATTERN)) < 0.01e-12
    assert len(timebase.phases) == 3


def test_events_at_one_phase_fail():
    with pytest.raises(TimeBaseError, match="90 degrees"):
        measure_time_offsets([capture(0.5), capture(0.5)], FREQUENCY, STEP)


def test_one_event_fails():
    with pytest.raises(TimeBaseError):
        measure_time_offsets([capture(0.5)], FREQUENCY, STEP)
    with pytest.raises(TimeBaseError):
        measure_time_offsets(capture(0.5), FREQUENCY, STEP)


@pytest.mark.parametrize("length", [15, 17])
def test_wrong_length_fails(length):
    events = [capture(0.5)[:length] if length < CELLS else np.append(capture(0.5), 128.0),
              capture(2.0)[:length] if length < CELLS else np.append(capture(2.0), 128.0)]
    with pytest.raises(TimeBaseError):
        measure_time_offsets(events, FREQUENCY, STEP)


def test_ragged_events_fail():
    with pytest.raises((TimeBaseError, ValueError)):
        measure_time_offsets([list(capture(0.5)), list(capture(2.0))[:15]], FREQUENCY, STEP)


def test_nan_fails():
    broken = capture(2.0)
    broken[5] = np.nan
    with pytest.raises(TimeBaseError):
        measure_time_offsets([capture(0.5), broken], FREQUENCY, STEP)


def test_dead_channel_fails():
    with pytest.raises(TimeBaseError):
        measure_time_offsets([np.full(CELLS, 255.0), np.full(CELLS, 255.0)], FREQUENCY, STEP)


def test_bad_step_fails():
    with pytest.raises(TimeBaseError):
        measure_time_offsets([capture(0.5), capture(2.0)], FREQUENCY, -STEP)
