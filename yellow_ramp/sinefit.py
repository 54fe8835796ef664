from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


@dataclass
class SineFit:
    amplitude: float       # in the units of the samples
    phase: float           # rad, at the nominal time of sample 0
    offset: float
    step: float            # s between samples
    residual_rms: float


def _linear_part(samples, frequency, step, time_offsets):
    angle = 2 * np.pi * frequency * (step * np.arange(len(samples)) + time_offsets)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients, samples - basis @ coefficients


def fit_sine(samples, frequency, step_guess, step_range=0.3, time_offsets=None):
    """Amplitude, phase, offset and sampling step of a sine of known frequency.

    The step is searched over step_guess * (1 +- step_range) and then refined with the
    other three parameters. Sample k is taken at k * step + time_offsets[k], so a positive
    offset is a cell that samples late; without offsets every cell is on time.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 5:
        raise FitError("a four-parameter fit needs at least five samples")
    if not np.all(np.isfinite(samples)):
        raise FitError("samples are not finite")
    if not (frequency > 0 and step_guess > 0 and 0 < step_range < 1):
        raise FitError("frequency, step and range must be positive")
    if time_offsets is None:
        time_offsets = np.zeros(len(samples))
    time_offsets = np.asarray(time_offsets, dtype=float)
    if time_offsets.shape != samples.shape:
        raise FitError("time offsets and samples differ in length")
    if not np.all(np.isfinite(time_offsets)):
        raise FitError("time offsets are not finite")

    # COARSE STEP SEARCH
    steps = step_guess * np.linspace(1 - step_range, 1 + step_range, 601)
    errors = [np.sum(_linear_part(samples, frequency, step, time_offsets)[1] ** 2) for step in steps]
    step = steps[int(np.argmin(errors))]
    (sine, cosine, offset), _ = _linear_part(samples, frequency, step, time_offsets)

    # JOINT REFINEMENT
    index = np.arange(len(samples))

    def residual(parameters):
        a, b, c, s = parameters
        angle = 2 * np.pi * frequency * (s * step_guess * index + time_offsets)
        return samples - (a * np.sin(angle) + b * np.cos(angle) + c)

    result = least_squares(residual, [sine, cosine, offset, step / step_guess], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"fit did not converge: {result.message}")
    sine, cosine, offset, scale = result.x
    residuals = residual(result.x)
    return SineFit(
        amplitude=float(np.hypot(sine, cosine)),
        phase=float(np.arctan2(cosine, sine)),
        offset=float(offset),
        step=float(scale * step_guess),
        residual_rms=float(np.sqrt(np.mean(residuals ** 2))),
    )
