import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from agreement import AgreementError, first_rise, level_at, load_columns, logic, pwl  # noqa: E402
from channel import CHANNEL_PINS, VCAL, VRAMP0, instant_nodes, run_ngspice, upper_levels  # noqa: E402

CELLS = 16
PERIOD = 4e-9
SPAN_VOLTS = 0.75 * VCAL      # the step that the search puts on SPAN
BLOCKS = ("bias.spice", "delay_line.spice", "ramp.spice", "reference.spice")
LOW_SOURCE, HIGH_SOURCE = 0.2, 1.2   # open circuit behind 50 ohm: about 0.1 and 0.6 V at the pin

# The conversions run at TRIM 31, the steepest ramp, so that none clips at any corner. The figure is a ratio of
# two spans converted by the same ramp, which the slope does not enter to first order.
TRIM = 31
WINDOWS = {"full": 250, "quarter": 80, "low": 40, "high": 250}   # cycles from release to the next finish


class CalibrationError(RuntimeError):
    pass


class Conversion(NamedTuple):
    name: str
    hold: float       # calibration gates or hold close the cells
    release: float
    finish: float


def schedule():
    """The four conversions on the sequencer's timing, in s.

    Calibration: the gates open at the end of SETTLE and the ramp leaves VRAMP0 two cycles later; the next level
    is set and the gates close at the finish, and they open again once 32 cycles have passed and the ramp has sat
    on VRAMP0 for 30. Line: HOLD falls when the ramp is ready, ARM follows once the last tap has been high for four
    cycles, TRIGGER comes 10 ns later, HOLD rises four cycles after the synchronised stop and the ramp leaves
    three cycles after that.
    """
    cycle = PERIOD
    conversions, time = [], 10 * cycle
    for name in ("full", "quarter"):
        release = time + 2 * cycle
        finish = release + WINDOWS[name] * cycle
        conversions.append(Conversion(name, time, release, finish))
        time = finish + 38 * cycle
    line_times = []
    start = conversions[-1].finish
    for name in ("low", "high"):
        open_line = start + 40 * cycle
        arm = open_line + 12 * cycle
        trigger = arm + 10e-9
        hold = trigger + 7 * cycle
        release = hold + 3 * cycle
        finish = release + WINDOWS[name] * cycle
        conversions.append(Conversion(name, hold, release, finish))
        line_times.append((open_line, arm, trigger))
        start = finish
    return conversions, line_times


def deck(vdd, conversions, line_times):
    full, quarter, low, high = conversions
    edge = 100e-12
    finishes = [c.finish for c in conversions]
    # RAMP: low 8 cycles from each finish, one cycle open, then on VRAMP0 until the next release
    ramp_low = logic(0, [change for finish in finishes[:-1]
                         for change in ((finish, 1), (finish + 8 * PERIOD, 0))], vdd)
    ramp_ref = logic(1, [change for index, conversion in enumerate(conversions)
                         for change in ((conversion.release, 0),) +
                         (((conversion.finish + 9 * PERIOD, 1),) if index < 3 else ())], vdd)
    # CALIBRATION: VCAL first, VCAL/4 from the first finish; the divider is off once the search has ended
    cal = logic(1, [(full.hold, 0), (full.finish, 1), (quarter.hold, 0)], vdd)
    ref_low = logic(0, [(full.finish, 1), (quarter.finish, 0)], vdd)
    ref_on = logic(1, [(quarter.finish + 28 * PERIOD, 0)], vdd)
    # LINE
    hold = logic(1, [change for (open_line, _, _), conversion in zip(line_times, conversions[2:])
                     for change in ((open_line, 0), (conversion.hold, 1))], vdd)
    arm = logic(0, [change for (_, arm, _), conversion in zip(line_times, conversions[2:])
                    for change in ((arm, 1), (conversion.hold + PERIOD, 0))], vdd)
    trigger = pwl([(0, 0)] + [point for _, _, at in line_times for point in (
        (at, 0), (at + 200e-12, vdd), (at + 20e-9, vdd), (at + 20.2e-9, 0))])
    source = pwl([(0, LOW_SOURCE), (low.finish + PERIOD, LOW_SOURCE), (low.finish + PERIOD + 1e-9, HIGH_SOURCE)])

    nodes = instant_nodes()
    holds = [node[:-len("gate_n")] + "hold" for node in nodes]
    saved = ["vin", "xchannel.cal_bus", "xchannel.ramp"] + [f"comp{k}" for k in range(CELLS)] + holds
    names = ["vin", "bus", "ramp"] + [f"comp{k}" for k in range(CELLS)] + [f"held{k}" for k in range(CELLS)]
    blocks = "\n".join(f".include {ROOT / 'circuits' / block}" for block in BLOCKS)
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (TRIM >> bit) & 1 else 0}" for bit in range(5))
    controls = ["arm", "hold", "cal", "ramp_low", "ramp_ref", "ref_on", "ref_low"] + [f"trim{b}" for b in range(5)]
    text = f"""calibration path and line path converted on the channel's analog blocks
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{blocks}
.include {upper_levels()}

vdd vdd 0 {vdd}
vcal_source vcal_pin 0 {VCAL}
rcal vcal_pin vcal 5
vramp0_source vramp0_pin 0 {VRAMP0}
rramp0 vramp0_pin vramp0 5
* A DC level's held value does not depend on the sampling step, so the line runs at its strongest control.
vctrl vctrl 0 {vdd}

* INPUT AND TRIGGER FROM 50 OHM
vsource vin_open 0 {source}
rsource vin_open vin 50
vtrigger_source trigger_open 0 {trigger}
rtrigger trigger_open trigger 50

* LOGIC OUTPUTS
* As the sequencer drives them, with {edge * 1e12:.0f} ps edges, into the channel's own buffers.
varm arm 0 {arm}
vhold hold 0 {hold}
vcal_gate cal 0 {cal}
vlow ramp_low 0 {ramp_low}
vref ramp_ref 0 {ramp_ref}
vref_on ref_on 0 {ref_on}
vref_low ref_low 0 {ref_low}
{trims}
{chr(10).join(f"c{name} {name} 0 10f" for name in controls)}

xchannel {CHANNEL_PINS} channel
cstopped_load stopped 0 5f
cready_load line_ready 0 5f

* The held charge needs Gear's integration and a tight tolerance, as in the characterisation.
.options klu method=gear reltol=1e-4
.control
set num_threads=1
save {" ".join(f"v({node})" for node in saved)}
tran 1n {high.finish + 2 * PERIOD:.7e} 0 {PERIOD}
wrdata calibration.txt {" ".join(f"v({node})" for node in saved)}
.endc
.end
"""
    return text, names


# CODES
def fractional_codes(time, comparators, release, finish, threshold, period=PERIOD):
    """Each cell's comparator rise after the release, in clock periods; 0 for a comparator already high."""
    codes = []
    for cell, wave in enumerate(comparators):
        if level_at(time, wave, release) > threshold:
            codes.append(0.0)
            continue
        edge = first_rise(time, wave, threshold, release)
        if edge is None or edge > finish:
            raise CalibrationError(f"cell {cell} did not fire between {release * 1e6:.4f} and {finish * 1e6:.4f} us")
        codes.append((edge - release) / period)
    return np.array(codes)


def full_scale_error(line_span, pin_span, calibration_span):
    """The line's span per volt at the pin over the calibration's span per SPAN_VOLTS, less 1, in %.

    This is what is left when the search puts the calibration's sum exactly on SPAN.
    """
    if not (pin_span > 0 and calibration_span > 0 and line_span > 0):
        raise CalibrationError(f"spans must be positive: line {line_span}, pin {pin_span}, "
                               f"calibration {calibration_span}")
    return 100 * ((line_span / pin_span) * SPAN_VOLTS / calibration_span - 1)


def reading_zero(codes):
    """Cells whose comparator fires before the count's first step: the register then takes count 0."""
    return int(np.sum(np.asarray(codes) < 1))


def full_scale_figures(codes, held, pin_span):
    """The full-scale error from the sums of the 16 codes, as the search sees them, and from the held levels.

    Where any cell reads 0 its code has lost its level, so the held levels give the figure. Returns the figure, the
    code-based error (None where not taken) and the held-level one, in %.
    """
    names = ("full", "quarter", "low", "high")
    for source in (codes, held):
        if any(np.shape(source.get(name)) != (CELLS,) for name in names):
            raise CalibrationError(f"each of {', '.join(names)} needs {CELLS} values")
    held_error = full_scale_error(np.sum(held["high"] - held["low"]), pin_span,
                                  np.sum(held["full"] - held["quarter"]))
    if any(reading_zero(codes[name]) for name in names):
        return held_error, None, held_error
    code_error = full_scale_error(np.sum(codes["high"] - codes["low"]), pin_span,
                                  np.sum(codes["full"] - codes["quarter"]))
    return code_error, code_error, held_error


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    directory = Path(os.environ["SIGNOFF_DIR"])
    conversions, line_times = schedule()
    text, names = deck(vdd, conversions, line_times)
    run_ngspice(text, "calibration")
    try:
        time, columns = load_columns(directory / "calibration.txt", names)
    except AgreementError as error:
        sys.exit(str(error))
    half = vdd / 2
    comparators = [columns[f"comp{k}"] for k in range(CELLS)]

    codes, held = {}, {}
    try:
        for conversion in conversions:
            codes[conversion.name] = fractional_codes(time, comparators, conversion.release, conversion.finish, half)
            held[conversion.name] = np.array([level_at(time, columns[f"held{k}"], conversion.release - 1e-9)
                                              for k in range(CELLS)])
    except CalibrationError as error:
        sys.exit(str(error))
    full, quarter, low, high = conversions
    bus = {name: level_at(time, columns["bus"], conversion.hold - 1e-9)
           for name, conversion in (("full", full), ("quarter", quarter))}
    # The pin is read just before TRIGGER, with every cell tracking.
    pins = {name: level_at(time, columns["vin"], at - 1e-9) for name, (_, _, at) in zip(("low", "high"), line_times)}

    for name in ("full", "quarter", "low", "high"):
        print(f"{name} codes: " + " ".join(f"{code:.2f}" for code in codes[name]))
    for name, reference in (("full", bus["full"]), ("quarter", bus["quarter"]),
                            ("low", pins["low"]), ("high", pins["high"])):
        print(f"{name} held less source, mV: " + " ".join(f"{1e3 * (level - reference):.1f}" for level in held[name]))
    print(f"bus_full_v = {bus['full']:.5f}")
    print(f"bus_quarter_v = {bus['quarter']:.5f}")
    print(f"pin_low_v = {pins['low']:.5f}")
    print(f"pin_high_v = {pins['high']:.5f}")
    print(f"quarter_held_min_v = {held['quarter'].min():.4f}")
    print(f"quarter_cells_reading_zero = {reading_zero(codes['quarter'])}")

    # FULL-SCALE ERROR
    pin_span = pins["high"] - pins["low"]
    try:
        figure, code_error, held_error = full_scale_figures(codes, held, pin_span)
    except CalibrationError as error:
        sys.exit(str(error))
    cells = [full_scale_error(h - lo, pin_span, f - q) for h, lo, f, q in
             zip(held["high"], held["low"], held["full"], held["quarter"])]
    print(f"held_span_gain_calibration = "
          f"{np.sum(held['full'] - held['quarter']) / (CELLS * (bus['full'] - bus['quarter'])):.4f}")
    print(f"held_span_gain_line = {np.sum(held['high'] - held['low']) / (CELLS * pin_span):.4f}")
    print("full-scale error by cell from held levels, %: " + " ".join(f"{value:.2f}" for value in cells))
    print(f"held_full_scale_error_pct = {held_error:.3f}")
    if code_error is None:
        print("code_full_scale_error_pct: not taken, a cell read 0")
    else:
        print(f"code_full_scale_error_pct = {code_error:.3f}")
    print(f"full_scale_error_pct = {abs(figure):.3f}")


if __name__ == "__main__":
    main()
