import numpy as np
import pytest

from yellow_ramp.sinefit import FitError, fit_sine

FREQUENCY = 250e6


def sine_samples(amplitude, phase, offset, step, count=16):
    return offset + amplitude * np.sin(2 * np.pi * FREQUENCY * step * np.arange(count) + phase)


def test_known_sine_is_recovered():
    fit = fit_sine(sine_samples(100.0, 0.3, 128.0, 400e-12), FREQUENCY, 400e-12)
    assert fit.amplitude == pytest.approx(100.0, abs=1e-6)
    assert fit.phase == pytest.approx(0.3, abs=1e-8)
    assert fit.offset == pytest.approx(128.0, abs=1e-6)
    assert fit.step == pytest.approx(400e-12, rel=1e-8)
    assert fit.residual_rms < 1e-6


def test_step_away_from_the_guess_is_found():
    fit = fit_sine(sine_samples(80.0, -1.0, 120.0, 450e-12), FREQUENCY, 400e-12)
    assert fit.step == pytest.approx(450e-12, rel=1e-8)
    assert fit.amplitude == pytest.approx(80.0, abs=1e-6)


def test_negative_phase_keeps_its_sign():
    fit = fit_sine(sine_samples(60.0, -0.7, 100.0, 400e-12), FREQUENCY, 400e-12)
    assert fit.phase == pytest.approx(-0.7, abs=1e-8)
    assert fit.amplitude > 0


def test_residual_of_known_noise():
    noise = np.array([1.0, -1.0] * 8)
    fit = fit_sine(sine_samples(100.0, 0.3, 128.0, 400e-12) + noise, FREQUENCY, 400e-12)
    # the fit absorbs a little of the alternating pattern, never more than it holds
    assert 0.8 < fit.residual_rms <= 1.0


def test_dead_channel_gives_zero_amplitude():
    fit = fit_sine(np.full(16, 255.0), FREQUENCY, 400e-12)
    assert fit.amplitude == pytest.approx(0.0, abs=1e-6)
    assert fit.offset == pytest.approx(255.0, abs=1e-6)


@pytest.mark.parametrize("samples", [[1.0, 2.0, 3.0], [1.0] * 15 + [np.nan], np.zeros((4, 4))])
def test_bad_samples_fail(samples):
    with pytest.raises(FitError):
        fit_sine(samples, FREQUENCY, 400e-12)


def test_bad_step_fails():
    with pytest.raises(FitError):
        fit_sine(sine_samples(1.0, 0.0, 0.0, 400e-12), FREQUENCY, -400e-12)


def late_cells():
    return 1e-12 * np.array([6.0, -11.0, 9.0, 14.0, -4.0, -8.0, 1.0, 12.0,
                             -15.0, 7.0, -3.0, 13.0, -6.0, 2.0, -9.0, -8.0])


def test_time_offsets_are_applied_with_their_sign():
    offsets = late_cells()
    index = np.arange(16)
    samples = 128.0 + 100.0 * np.sin(2 * np.pi * FREQUENCY * (400e-12 * index + offsets) + 0.3)
    fit = fit_sine(samples, FREQUENCY, 400e-12, time_offsets=offsets)
    assert fit.residual_rms < 1e-6
    assert fit.amplitude == pytest.approx(100.0, abs=1e-6)
    assert fit.step == pytest.approx(400e-12, rel=1e-8)
    plain = fit_sine(samples, FREQUENCY, 400e-12)
    assert plain.residual_rms > 0.8
    assert fit_sine(samples, FREQUENCY, 400e-12, time_offsets=-offsets).residual_rms > 1.5 * plain.residual_rms
    # twice the offsets leaves the whole pattern in, with the other sign
    doubled = fit_sine(samples, FREQUENCY, 400e-12, time_offsets=2 * offsets)
    assert doubled.residual_rms == pytest.approx(plain.residual_rms, rel=0.05)


@pytest.mark.parametrize("offsets", [np.zeros(15), [np.nan] + [0.0] * 15])
def test_bad_time_offsets_fail(offsets):
    with pytest.raises(FitError):
        fit_sine(sine_samples(1.0, 0.0, 0.0, 400e-12), FREQUENCY, 400e-12, time_offsets=offsets)
