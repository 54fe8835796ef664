import numpy as np

CELLS = 16
PEDESTAL_EVENTS = 64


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


def pedestal_table(baseline_events, events=PEDESTAL_EVENTS):
    """Each cell's mean code over the baseline events, minus the mean of the 16 cells.

    baseline_events holds one row of 16 codes an event, and exactly `events` rows.
    """
    if isinstance(events, bool) or not isinstance(events, (int, np.integer)) or events < 1:
        raise ReadoutError(f"the number of baseline events must be a positive integer, not {events!r}")
    codes = finite_codes(baseline_events)
    if codes.ndim != 2 or codes.shape[1] != CELLS:
        raise ReadoutError(f"a pedestal capture needs rows of {CELLS} codes, found shape {codes.shape}")
    if codes.shape[0] != events:
        raise ReadoutError(f"a pedestal table of {events} events was given {codes.shape[0]}")
    average = codes.mean(axis=0)
    return average - average.mean()


def subtract_pedestals(codes, table):
    codes = finite_codes(codes)
    if codes.shape != (CELLS,) or np.shape(table) != (CELLS,):
        raise ReadoutError(f"a capture and its pedestal table need {CELLS} values each")
    return codes - table


def finite_codes(values):
    try:
        codes = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ReadoutError(f"codes are not numbers: {error}") from error
    if not np.all(np.isfinite(codes)):
        raise ReadoutError("codes hold a non-finite value")
    return codes
