import numpy as np

CELLS = 16


class ReadoutError(ValueError):
    pass


def load_wrdata(path, names):
    """Columns written by ngspice's wrdata: time and value for each vector, in the order given."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadoutError(f"cannot read {path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise ReadoutError(f"{path}: expected {2 * len(names)} columns of data, found {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ReadoutError(f"{path}: non-finite values")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ReadoutError(f"{path}: time does not increase")
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


def bus_value(bits, threshold):
    """Unsigned value of a bus given as a list of waveforms, LSB first."""
    value = np.zeros(len(bits[0]), dtype=int)
    for weight, bit in enumerate(bits):
        value |= (np.asarray(bit) > threshold).astype(int) << weight
    return value


def read_events(time, valid, cell_bits, code_bits, period, threshold):
    """Codes of each readout, one list of 16 by event, taken mid-cycle while VALID is high.

    Each event must give cells 0 to 15 once, in order.
    """
    sample_times = np.arange(time[0] + period / 2, time[-1], period)
    valid_now = np.interp(sample_times, time, valid) > threshold
    cells = bus_value([np.interp(sample_times, time, bit) for bit in cell_bits], threshold)
    codes = bus_value([np.interp(sample_times, time, bit) for bit in code_bits], threshold)

    events, current = [], []
    for is_valid, cell, code in zip(valid_now, cells, codes):
        if is_valid:
            if cell != len(current):
                raise ReadoutError(f"cell {cell} read where cell {len(current)} was due")
            current.append(int(code))
            if len(current) == CELLS:
                events.append(current)
                current = []
        elif current:
            raise ReadoutError(f"readout stopped after {len(current)} cells")
    if current:
        raise ReadoutError(f"readout cut off after {len(current)} cells")
    return events


def pedestal_table(baseline_codes):
    """Each cell's code minus the mean of the 16, from a capture at the input baseline."""
    codes = np.asarray(baseline_codes, dtype=float)
    if codes.shape != (CELLS,) or not np.all(np.isfinite(codes)):
        raise ReadoutError(f"a pedestal capture needs {CELLS} finite codes")
    return codes - codes.mean()


def subtract_pedestals(codes, table):
    codes = np.asarray(codes, dtype=float)
    if codes.shape != np.shape(table):
        raise ReadoutError("capture and pedestal table differ in length")
    return codes - table
