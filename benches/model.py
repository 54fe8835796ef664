import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

CELLS = 16
LOW, HIGH = 0.1, 0.6
TARGET_SLOPE = 0.55e6
PERIOD = 4e-9
IDEAL_SPAN = (HIGH - LOW) / (TARGET_SLOPE * PERIOD)     # 227.3 codes
DC_LEVELS = 1001                                        # 0.5 mV apart, a quarter of an LSB
RTL = ["gray_counter.sv", "capture.sv", "trim_search.sv", "sequencer.sv", "channel_logic.sv"]
MODEL = ["analog_model.sv", "sampler.sv", "ramp.sv", "comparator.sv", "reference.sv", "channel_model.sv"]


class ModelError(RuntimeError):
    pass


class Codes(NamedTuple):
    trim: int
    cal_done: int
    cal_fail: int
    codes: np.ndarray       # events by cells


# CODES FILE
def read_codes(path, events=None):
    """The model's codes file: trim, cal_done and cal_fail, then one line of 16 codes an event."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read the codes file {path}: {error}") from error
    header = {}
    for key in ("trim", "cal_done", "cal_fail"):
        if not lines or len(lines[0]) != 2 or lines[0][0] != key:
            raise ModelError(f"{path}: expected a line '{key} N', found {' '.join(lines[0]) if lines else 'nothing'}")
        try:
            header[key] = int(lines.pop(0)[1])
        except ValueError as error:
            raise ModelError(f"{path}: {key} is not an integer") from error
    if not 0 <= header["trim"] <= 31 or header["cal_done"] not in (0, 1) or header["cal_fail"] not in (0, 1):
        raise ModelError(f"{path}: calibration result out of range: {header}")
    rows = []
    for number, words in enumerate(lines, start=4):
        if len(words) != CELLS:
            raise ModelError(f"{path}, line {number}: {len(words)} codes, expected {CELLS}")
        try:
            row = [int(word, 2) if set(word) <= {"0", "1"} and len(word) == 8 else int(word) for word in words]
        except ValueError as error:
            raise ModelError(f"{path}, line {number}: not a code: {' '.join(words)}") from error
        if min(row) < 0 or max(row) > 255:
            raise ModelError(f"{path}, line {number}: code out of range")
        rows.append(row)
    if events is not None and len(rows) != events:
        raise ModelError(f"{path}: {len(rows)} events, expected {events}")
    return Codes(header["trim"], header["cal_done"], header["cal_fail"], np.array(rows, dtype=int).reshape(-1, CELLS))


# FIGURES
def transition_levels(levels, codes):
    """Code transition levels of one cell from a rising sweep: the level at which code k first appears.

    Each transition is put halfway between the last level that reads below k and the next one, by the count of
    levels that read below k, so a staircase that steps back by a code counts as the histogram does.
    Returns the codes k and their levels, for every code whose transition lies inside the sweep.
    """
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=int)
    if levels.ndim != 1 or levels.shape != codes.shape or len(levels) < 2:
        raise ModelError("levels and codes must be two sequences of the same length")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("levels must rise")
    steps = np.arange(codes[0] + 1, codes[-1] + 1)
    if len(steps) < 2:
        raise ModelError(f"the sweep from {levels[0]} to {levels[-1]} V crosses fewer than two transitions")
    below = np.array([np.count_nonzero(codes < k) for k in steps])
    if np.any(below == 0) or np.any(below == len(levels)):
        raise ModelError("a transition lies outside the sweep")
    return steps, (levels[below - 1] + levels[below]) / 2


def code_width(levels, codes):
    """Mean code width in volts, from the first and last transition inside the sweep."""
    steps, transitions = transition_levels(levels, codes)
    return (transitions[-1] - transitions[0]) / (steps[-1] - steps[0])


def code_span(levels, codes, low=LOW, high=HIGH):
    """Codes that the input span from low to high covers, from the mean code width."""
    return (high - low) / code_width(levels, codes)


def full_scale_error_pct(levels, codes, ideal=IDEAL_SPAN):
    """Code span against the ideal span, in percent; positive when the span is too wide."""
    return (code_span(levels, codes) / ideal - 1) * 100


def inl_profile(levels, codes):
    """INL of each transition in LSB, against the line through the first and last transition."""
    steps, transitions = transition_levels(levels, codes)
    width = (transitions[-1] - transitions[0]) / (steps[-1] - steps[0])
    return steps, (transitions - transitions[0]) / width - (steps - steps[0])


def inl_lsb(levels, codes):
    return float(np.max(np.abs(inl_profile(levels, codes)[1])))


def worst(values):
    """The value of largest magnitude, with its index."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def channel_figures(levels, codes):
    """Worst-cell full-scale error (percent) and INL (LSB) of a DC sweep, codes as events by cells."""
    codes = np.asarray(codes)
    if codes.shape != (len(levels), CELLS):
        raise ModelError(f"expected {len(levels)} events of {CELLS} codes, found {codes.shape}")
    errors = [full_scale_error_pct(levels, codes[:, cell]) for cell in range(CELLS)]
    inls = [inl_lsb(levels, codes[:, cell]) for cell in range(CELLS)]
    error, error_cell = worst(errors)
    inl, inl_cell = worst(inls)
    return {"full_scale_error_pct": abs(error), "full_scale_cell": error_cell, "full_scale_signed_pct": error,
            "inl_lsb": inl, "inl_cell": inl_cell}


# MODEL RUNS
def compile_model(directory):
    """The model testbench with the model and the product RTL, built into the run's folder."""
    sources = [ROOT / "model" / name for name in MODEL] + [ROOT / "rtl" / name for name in RTL] + \
        [ROOT / "benches" / "model_tb.sv"]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise ModelError(f"model sources missing: {missing}")
    output = Path(directory).resolve() / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    (Path(directory) / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError("the model testbench did not compile: see model_compile.log")
    return output


def run_model(vvp, parameters, stimulus, name, trim_offset=None, span=None):
    """Runs the model on stimulus lines and returns its codes, one row an event."""
    vvp, parameters = Path(vvp).resolve(), Path(parameters).resolve()
    directory = vvp.parent
    stimulus_path = directory / f"{name}.stimulus"
    codes_path = directory / f"{name}.codes"
    stimulus_path.write_text("\n".join(stimulus) + "\n")
    codes_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(vvp), f"+parameters={parameters}", f"+stimulus={stimulus_path}",
               f"+codes={codes_path}"]
    if trim_offset is not None:
        command.append(f"+trim_offset={trim_offset}")
    if span is not None:
        command.append(f"+span={span}")
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "fatal" in text or "error:" in text:
        raise ModelError(f"the model failed on {name}: see {name}.log")
    return read_codes(codes_path, events=len(stimulus))


def dc_sweep(count=DC_LEVELS):
    return np.linspace(LOW, HIGH, count)


def main():
    import characterise

    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters, figures, seconds, computed = characterise.shared_characterisation()
    except characterise.CharacterisationError as error:
        sys.exit(str(error))
    parameter_file = directory / "parameters.txt"
    characterise.write_parameters(parameters, parameter_file)
    characterise.report(parameters, figures, seconds, computed)

    levels = dc_sweep()
    stimulus = [f"dc {level:.6f}" for level in levels]
    try:
        vvp = compile_model(directory)
        calibrated = run_model(vvp, parameter_file, stimulus, "calibrated")
        off = {step: run_model(vvp, parameter_file, stimulus, f"trim_{'up' if step > 0 else 'down'}", trim_offset=step)
               for step in (1, -1)}
        main_figures = channel_figures(levels, calibrated.codes)
        off_figures = {step: channel_figures(levels, result.codes) for step, result in off.items()}
    except ModelError as error:
        sys.exit(str(error))

    print(f"trim = {calibrated.trim}")
    print(f"cal_done = {calibrated.cal_done}")
    print(f"cal_fail = {calibrated.cal_fail}")
    print(f"full_scale_error_pct = {main_figures['full_scale_error_pct']:.3f}")
    print(f"full_scale_signed_pct = {main_figures['full_scale_signed_pct']:.3f}")
    print(f"inl_lsb = {main_figures['inl_lsb']:.3f}")
    for step, result in off_figures.items():
        direction = "up" if step > 0 else "down"
        print(f"trim {min(31, max(0, calibrated.trim + step))} ({direction}): "
              f"full scale {result['full_scale_signed_pct']:.3f} %, "
              f"INL {result['inl_lsb']:.3f} LSB")
    print(f"full_scale_error_trim_off_pct = {max(r['full_scale_error_pct'] for r in off_figures.values()):.3f}")
    print(f"inl_trim_off_lsb = {max(r['inl_lsb'] for r in off_figures.values()):.3f}")
    print(f"bench_cpu_s = {characterise.bench_cpu_seconds():.1f}")
    if calibrated.cal_done != 1:
        sys.exit("the model's calibration did not end with CAL_DONE")


if __name__ == "__main__":
    main()
