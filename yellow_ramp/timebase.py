import numpy as np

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
