from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from yellow_ramp.sinefit import FitError, fit_sine

CELLS = 16


class TimeBaseError(ValueError):
    pass


def _cell_times(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (CELLS,):
        raise TimeBaseError(f"{name} needs {CELLS} values, one a cell")
    if not np.all(np.isfinite(values)):
        raise TimeBaseError(f"{name} are not finite")
    return values


def _line_basis():
    cells = np.arange(CELLS)
    return np.column_stack([np.ones(CELLS), cells - cells.mean()])


def fixed_pattern(times):
    """Per-cell times less their straight-line fit over the cells."""
    times = _cell_times(times, "times")
    basis = _line_basis()
    coefficients, *_ = np.linalg.lstsq(basis, times, rcond=None)
    return times - basis @ coefficients


@dataclass
class TimeBase:
    offsets: np.ndarray    # s per cell, zero mean and zero trend, positive for a cell that samples late
    step: float            # s between samples
    amplitude: float       # in the units of the captures
    phases: np.ndarray     # rad per event, at the nominal time of sample 0
    residual_rms: float


def _pattern_basis():
    """Orthonormal columns spanning every per-cell pattern with zero mean and zero linear trend."""
    vectors, _, _ = np.linalg.svd(_line_basis(), full_matrices=True)
    return vectors[:, 2:]


def measure_time_offsets(captures, frequency, step_guess, least_coverage=0.25):
    """Fixed-pattern sampling-time offsets from captures of one sine taken at different phases.

    Each capture is one event of CELLS pedestal-subtracted codes. The joint fit has a phase and an
    offset for each event, one amplitude, one step, and the offsets of the cells. A mean offset
    cannot be told from the events' phases, nor a linear trend from the step, so both are left at
    zero and the step stays a figure of each later fit.
    """
    captures = np.asarray(captures, dtype=float)
    if captures.ndim != 2 or captures.shape[1] != CELLS:
        raise TimeBaseError(f"captures must be events of {CELLS} codes")
    events = captures.shape[0]
    if events < 2:
        raise TimeBaseError("a time-base calibration needs at least two events")
    if not np.all(np.isfinite(captures)):
        raise TimeBaseError("captures are not finite")
    if not (frequency > 0 and step_guess > 0):
        raise TimeBaseError("frequency and step must be positive")

    # EVENTS ONE BY ONE
    try:
        single = [fit_sine(capture, frequency, step_guess) for capture in captures]
    except FitError as error:
        raise TimeBaseError(f"an event does not fit a sine: {error}") from error
    amplitude = np.mean([fit.amplitude for fit in single])
    if amplitude <= 10 * max(fit.residual_rms for fit in single) or amplitude < 1e-6 * np.max(np.abs(captures)):
        raise TimeBaseError("the captures hold no sine well above their residual")

    # JOINT FIT
    basis = _pattern_basis()
    cells = np.arange(CELLS)
    picoseconds = 1e-12

    def model(parameters):
        scale, amplitude, phases, offsets, pattern = np.split(parameters, [1, 2, 2 + events, 2 + 2 * events])
        times = scale[0] * step_guess * cells + basis @ pattern * picoseconds
        angles = 2 * np.pi * frequency * times[np.newaxis, :] + phases[:, np.newaxis]
        return offsets[:, np.newaxis] + amplitude[0] * np.sin(angles), angles

    def residual(parameters):
        return (captures - model(parameters)[0]).ravel()

    start = np.concatenate([[np.mean([fit.step for fit in single]) / step_guess, amplitude],
                            [fit.phase for fit in single], [fit.offset for fit in single],
                            np.zeros(basis.shape[1])])
    result = least_squares(residual, start, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise TimeBaseError(f"the joint fit did not converge: {result.message}")

    # Each cell's offset is only as good as the slope that the events give it: two events at the same
    # phase leave a cell near a peak undetermined.
    _, angles = model(result.x)
    coverage = np.sum(np.cos(angles) ** 2, axis=0)
    if np.min(coverage) < least_coverage:
        raise TimeBaseError(f"the events' phases leave cell {int(np.argmin(coverage))} without slope; "
                            "take events about 90 degrees apart")

    scale, fitted_amplitude = result.x[0], result.x[1]
    phases = result.x[2:2 + events]
    pattern = result.x[2 + 2 * events:]
    if fitted_amplitude < 0:
        fitted_amplitude, phases = -fitted_amplitude, phases + np.pi
    return TimeBase(
        offsets=basis @ pattern * picoseconds,
        step=float(scale * step_guess),
        amplitude=float(fitted_amplitude),
        phases=np.angle(np.exp(1j * phases)),
        residual_rms=float(np.sqrt(np.mean(result.fun ** 2))),
    )
