from pathlib import Path

import numpy as np

CELLS = 16
PEDESTAL_EVENTS = 64
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
EDGE = 1e-12


class ReadoutError(ValueError):
    pass


def load_vcd(path, names, high):
    """One-bit nets from a VCD file as waveforms between 0 and high, each change a 1 ps edge.

    Every net must be given a level at time 0, and an unknown or floating level fails, as does time that
    runs back.
    """
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise ReadoutError(f"cannot read {path}: {error}") from error
    if "$enddefinitions" not in words:
        raise ReadoutError(f"{path}: no VCD header")
    body = words.index("$enddefinitions")

    # HEADER
    scale, codes = None, {}
    for index, word in enumerate(words[:body]):
        if word == "$timescale":
            text = "".join(words[index + 1:words.index("$end", index)])
            number = text.rstrip("munpfs")
            if not number.isdigit() or text[len(number):] not in TIME_UNITS:
                raise ReadoutError(f"{path}: timescale {text!r} not understood")
            scale = int(number) * TIME_UNITS[text[len(number):]]
        elif word == "$var":
            if words[index + 2] != "1":
                raise ReadoutError(f"{path}: {words[index + 4]} is not one bit wide")
            codes[words[index + 3]] = words[index + 4]
    if scale is None:
        raise ReadoutError(f"{path}: no timescale")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise ReadoutError(f"{path}: no net {', '.join(missing)}")

    # CHANGES
    now, changes = 0, {name: [] for name in names}
    for word in words[body + 2:]:
        if word.startswith("#"):
            if not word[1:].isdigit() or int(word[1:]) < now:
                raise ReadoutError(f"{path}: time {word} out of order")
            now = int(word[1:])
        elif word in ("$dumpvars", "$end"):
            continue
        elif word[0] in "01xXzZ" and word[1:] in codes:
            if codes[word[1:]] not in changes:
                continue
            if word[0] not in "01":
                raise ReadoutError(f"{path}: {codes[word[1:]]} is {word[0]} at {now * scale:.4e} s")
            changes[codes[word[1:]]].append((now * scale, float(word[0]) * high))
        else:
            raise ReadoutError(f"{path}: {word!r} not understood")
    for name, steps in changes.items():
        if not steps or steps[0][0] != 0:
            raise ReadoutError(f"{path}: {name} has no level at time 0")

    # WAVEFORMS
    times = sorted({time for steps in changes.values() for time, _ in steps if time > 0})
    grid = np.array([0.0] + [point for time in times for point in (time, time + EDGE)])
    columns = {}
    for name, steps in changes.items():
        start = [level for time, level in steps if time == 0]
        levels, step, value = [start[-1]], len(start), start[-1]
        for time in times:
            before = value
            while step < len(steps) and steps[step][0] <= time:
                value = steps[step][1]
                step += 1
            levels += [before, value]
        columns[name] = np.array(levels)
    if len(grid) < 2:
        raise ReadoutError(f"{path}: no change after time 0")
    return grid, columns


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
