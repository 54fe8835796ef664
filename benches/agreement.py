import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import characterise  # noqa: E402
from channel import (CHANNEL_PINS, SINE_AMPLITUDE, SINE_FREQUENCY, SINE_OFFSET, VCAL, VRAMP0, instant_nodes,  # noqa: E402
                     upper_levels)
from characterise import CharacterisationError, run_deck  # noqa: E402
from model import ModelError, compile_model, run_model  # noqa: E402

CELLS = 16
PERIOD = 4e-9
FULL = 255
STEP = 400e-12

# CONTROL SEARCH
# 1/step is close to linear in VCTRL, so the step is taken on a grid of controls in one run of the line and its
# tap loads alone, and VCTRL for 400 ps is read between the two grid points around it. The drawn array sets up in
# about a minute, so it is left out of the search; the run itself measures the instants that the model is given.
CONTROL_GRID = (0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
SLOW_CONTROL = 0.75           # second event: steps of several ns, so that each level settles before its cell samples

# SECOND EVENT
# Cells 0 to 3 below VRAMP0 (they must read 0), 4 to 14 firing early at 0.1 V and cell 15 late at 0.6 V.
SECOND_LEVELS = [0.0] * 4 + [0.1] * 11 + [0.6]
ALONE_LEVEL = 0.7             # above the ramp's top, so that such a cell never fires
SETTLED = 2e-3                # pin level before each cell's instant against its target, under an LSB


class AgreementError(RuntimeError):
    pass


# CODES FROM EDGES
def first_rise(time, wave, threshold, after):
    """Time of the first upward crossing of threshold after a given time, by linear interpolation; None if none."""
    time, wave = np.asarray(time), np.asarray(wave)
    start = np.searchsorted(time, after, side="right")
    above = wave[start:] > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) == 0:
        return None
    index = start + rising[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def level_at(time, wave, at):
    return float(np.interp(at, time, wave))


def edge_code(edge, release, period=PERIOD, high_at_release=False):
    """Code that the cell register takes: the count of clock edges after the release that precede the
    comparator's rising edge. A comparator already high at release reads 0, one that never fires reads 255.
    """
    if high_at_release:
        return 0
    if edge is None:
        return FULL
    if edge < release:
        raise AgreementError(f"a comparator edge at {edge} s precedes the release at {release} s")
    return min(FULL, int(math.floor((edge - release) / period)))


def event_codes(time, comparators, release, threshold, period=PERIOD):
    """The 16 codes of one conversion from the comparator waveforms."""
    codes = []
    for wave in comparators:
        high = level_at(time, wave, release) > threshold
        edge = None if high else first_rise(time, wave, threshold, release)
        if edge is not None and edge > release + (FULL + 1) * period:
            edge = None
        codes.append(edge_code(edge, release, period, high))
    return codes


# CONTROL SEARCH
def control_steps(vdd, controls):
    """Tap-to-tap step of the channel's delay line at each control, on its tap loads without the array."""
    taps = " ".join(f"tap{k}" for k in range(CELLS))
    loads = "\n".join(
        f"rtap_wire{k} tap{k} tap_in{k} 50\nctap_wire{k} tap_in{k} 0 8f\n"
        f"xload{k}n tap_b{k} tap_in{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42\n"
        f"xload{k}p tap_b{k} tap_in{k} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        f"cload{k} tap_b{k} 0 5f" for k in range(CELLS))
    deck = characterise.header("delay-line step on a grid of controls, the cells' first inverters as tap loads") + f"""
vdd vdd 0 {vdd}
vctrl vctrl 0 {controls[0]}
xbias vdd 0 vctrl vn vp icomp vbp_ramp vbc_ramp bias
xreference icomp icomp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
vstop stop_source 0 pwl(0 0 2n 0 2.1n {vdd})
xstop stop_source 0 0 vdd vdd stopped sky130_fd_sc_hd__buf_2
xlinein stopped 0 0 0 vdd vdd line_in sky130_fd_sc_hd__nor2_1
xline vdd 0 line_in vn vp {taps} line_end delay_line
xready line_end 0 0 vdd vdd line_ready sky130_fd_sc_hd__buf_1
{loads}
.options klu
.control
set num_threads=1
save v(tap1) v(tap15)
stop when v(tap15) < {vdd / 2}
"""
    for index, control in enumerate(controls):
        deck += f"""alter vctrl dc = {control}
tran 0.1n 150n
meas tran first_{index} when v(tap1)={vdd / 2} fall=1
meas tran last_{index} when v(tap15)={vdd / 2} fall=1
let step_{index} = (last_{index} - first_{index}) / 14
print step_{index}
"""
    deck += ".endc\n.end\n"
    output = run_deck("control_search", deck)
    return characterise.values(output, [f"step_{index}" for index in range(len(controls))], "control_search")


def control_for(controls, steps, target=STEP):
    """VCTRL for the target step, linear in 1/step between the grid points around it."""
    rates = 1 / np.asarray(steps)
    wanted = 1 / target
    for index in range(len(controls) - 1):
        if (rates[index] - wanted) * (rates[index + 1] - wanted) <= 0:
            share = (wanted - rates[index]) / (rates[index + 1] - rates[index])
            return controls[index] + share * (controls[index + 1] - controls[index])
    raise AgreementError(f"{target * 1e12:.0f} ps is outside the steps {np.round(np.asarray(steps) * 1e12)} ps "
                         f"of the controls {controls}")


# TRANSISTOR RUN
class Schedule(NamedTuple):
    trigger_first: float
    release_first: float
    end_first: float
    trigger_second: float
    hold_second: float
    release_second: float
    stop: float
    burst_start: float
    burst_end: float


def schedule(slow_step):
    """Times of both events. The slow line's step from the search is taken half as long again."""
    on_grid = lambda time: math.ceil(time / PERIOD) * PERIOD  # noqa: E731
    trigger_first = 30e-9
    release_first = on_grid(trigger_first + 16e-9)
    end_first = release_first + (FULL + 1) * PERIOD
    line = CELLS * 1.5 * slow_step
    trigger_second = end_first + 2 * PERIOD + line + 30e-9
    hold_second = trigger_second + line + 10e-9
    release_second = on_grid(max(end_first + 41 * PERIOD, hold_second + 2 * PERIOD))
    stop = release_second + (FULL + 2) * PERIOD
    period = 1 / SINE_FREQUENCY
    burst_start = trigger_first - 4 * period
    burst_end = burst_start + 8 * period
    return Schedule(trigger_first, release_first, end_first, trigger_second, hold_second, release_second, stop,
                    burst_start, burst_end)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.7e} {level:.6g}" for time, level in points) + ")"


def logic(initial, changes, vdd):
    """A logic output with 100 ps edges: initial level, then (time, level) changes."""
    points, level = [(0, initial * vdd)], initial
    for time, new in changes:
        points += [(time, level * vdd), (time + 100e-12, new * vdd)]
        level = new
    return pwl(points)


def transistor_deck(vdd, trim, fast_control, division, times):
    pin_gain, pin_offset = division
    nodes = instant_nodes()

    def source(pin):
        return (pin - pin_offset) / pin_gain

    second = [source(level) for level in SECOND_LEVELS]
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(5))
    trigger = pwl([(0, 0), (times.trigger_first, 0), (times.trigger_first + 200e-12, vdd),
                   (times.trigger_first + 20e-9, vdd), (times.trigger_first + 20.2e-9, 0),
                   (times.trigger_second, 0), (times.trigger_second + 200e-12, vdd),
                   (times.trigger_second + 20e-9, vdd), (times.trigger_second + 20.2e-9, 0)])
    amplitude = 2 * SINE_AMPLITUDE
    half = vdd / 2
    after_sampling = times.trigger_first + 20e-9
    return characterise.header("channel's analog blocks at the model's trim: a 250 MHz sine, then 15 early cells "
                               "and one late") + f""".include {upper_levels()}

vdd vdd 0 {vdd}
vcal_source vcal_pin 0 {VCAL}
rcal vcal_pin vcal 5
vramp0_source vramp0_pin 0 {VRAMP0}
rramp0 vramp0_pin vramp0 5
vctrl vctrl 0 {pwl([(0, fast_control), (after_sampling, fast_control), (after_sampling + 5e-9, SLOW_CONTROL)])}

* INPUT FROM 50 OHM
* The baseline carries the sine burst of the first event. In the second, steps that follow the switch gates of
* cells 3 and 14 down past 0.3 V set the levels of cells 4 to 14 and of cell 15, on a line slow enough for each
* to settle before its own cell samples.
vbaseline vin_open first_on {pwl([(0, 2 * SINE_OFFSET), (after_sampling, 2 * SINE_OFFSET), (after_sampling + 1e-9, second[0])])}
vsignal first_on first_off sin(0 {amplitude} {SINE_FREQUENCY} {times.burst_start:.7e} 0 0)
vsignal_end first_off steps sin(0 {-amplitude} {SINE_FREQUENCY} {times.burst_end:.7e} 0 0)
vgate gate 0 {pwl([(0, 0), (times.end_first + 2 * PERIOD, 0), (times.end_first + 2 * PERIOD + 1e-9, 1)])}
bsteps steps 0 v = v(gate) * ({second[4] - second[0]:.6f} * 0.5 * (1 + tanh((0.3 - v({nodes[3]})) * 20))
+ + {second[15] - second[4]:.6f} * 0.5 * (1 + tanh((0.3 - v({nodes[14]})) * 20)))
rsignal vin_open vin 50

* TRIGGER FROM 50 OHM
vtrigger_source trigger_open 0 {trigger}
rtrigger trigger_open trigger 50

* LOGIC OUTPUTS
* Each control as the logic would drive it, with 100 ps edges: both events sample through the armed latch, hold
* closes the line after each window, and the ramp resets as the sequencer does, 8 cycles to VSS, one open and
* at least 32 to VRAMP0, and is released on a clock edge.
varm arm 0 {logic(0, [(8e-9, 1), (times.trigger_first + 16e-9, 0), (times.end_first + 12 * PERIOD, 1),
                      (times.hold_second + PERIOD, 0)], vdd)}
vhold hold 0 {logic(0, [(times.trigger_first + 12e-9, 1), (times.end_first + 2 * PERIOD, 0),
                        (times.hold_second, 1)], vdd)}
vcal_gate cal 0 0
vref_on ref_on 0 0
vref_low ref_low 0 0
vlow ramp_low 0 {logic(0, [(times.end_first, 1), (times.end_first + 8 * PERIOD, 0)], vdd)}
vref ramp_ref 0 {logic(1, [(times.release_first, 0), (times.end_first + 9 * PERIOD, 1),
                           (times.release_second, 0)], vdd)}
{trims}
{chr(10).join(f"c{name} {name} 0 10f" for name in ["arm", "hold", "cal", "ramp_low", "ramp_ref"] + [f"trim{bit}" for bit in range(5)])}

xchannel {CHANNEL_PINS} channel
cstopped_load stopped 0 5f
cready_load line_ready 0 5f

* The held charge needs Gear's integration, as in the characterisation; the ramp runs at steps of up to 4 ns.
.options klu method=gear
.control
set num_threads=1
save v(vin) v(trigger) v(ramp_ref) {" ".join(f"v(comp{k})" for k in range(CELLS))} {" ".join(f"v({node})" for node in nodes)}
tran 1n {times.stop:.7e} 0 {PERIOD}
wrdata transistor.txt v(vin) v(trigger) v(ramp_ref) {" ".join(f"v(comp{k})" for k in range(CELLS))} {" ".join(f"v({node})" for node in nodes)}
.endc
.end
""", ["vin", "trigger", "ramp_ref"] + [f"comp{k}" for k in range(CELLS)] + \
        [f"instant{k}" for k in range(CELLS)]


def load_columns(path, names):
    """Time and one waveform a name from ngspice's wrdata, which repeats the time before each column."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != 2 * len(names) or rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise AgreementError(f"{path}: expected {2 * len(names)} columns of data, found {rows.shape}")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise AgreementError(f"{path}: time does not increase")
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(names)}


def code_difference(model, transistor):
    """Largest absolute code difference over every cell of every event."""
    model, transistor = np.asarray(model, dtype=int), np.asarray(transistor, dtype=int)
    if model.shape != transistor.shape:
        raise AgreementError(f"model codes {model.shape} against transistor codes {transistor.shape}")
    return int(np.max(np.abs(model - transistor)))


def falls(time, wave, threshold, after):
    """First downward crossing after a time."""
    rise = first_rise(time, -np.asarray(wave), -threshold, after)
    if rise is None:
        raise AgreementError(f"no fall after {after} s")
    return rise


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters, figures = characterise.characterise()
    except CharacterisationError as error:
        sys.exit(str(error))
    parameter_file = directory / "parameters.txt"
    characterise.write_parameters(parameters, parameter_file)
    characterise.report(parameters, figures)
    division = (figures["pin_gain"], figures["pin_offset"])

    try:
        # MODEL CALIBRATION
        vvp = compile_model(directory)
        trim = run_model(vvp, parameter_file, ["dc 0.35"], "calibration").trim
        print(f"model_trim = {trim}")

        # CONTROL
        controls = [control for control in CONTROL_GRID if control <= vdd]
        steps = control_steps(vdd, controls + [SLOW_CONTROL])
        grid = [steps[f"step_{index}"] for index in range(len(controls))]
        slow_step = steps[f"step_{len(controls)}"]
        fast_control = control_for(controls, grid)
        print(f"vctrl_v = {fast_control:.4f}")
        print(f"slow_step_ns = {slow_step * 1e9:.3f}")

        # TRANSISTORS
        times = schedule(slow_step)
        deck, names = transistor_deck(vdd, trim, fast_control, division, times)
        run_deck("transistor", deck)
        time, columns = load_columns(directory / "transistor.txt", names)
    except (CharacterisationError, ModelError, AgreementError) as error:
        sys.exit(str(error))
    print(f"cpu transistor {characterise.CPU_SECONDS['transistor']:.1f} s")
    print(f"transistor_cpu_s = {characterise.CPU_SECONDS['transistor']:.1f}")

    half = vdd / 2
    try:
        comparators = [columns[f"comp{k}"] for k in range(CELLS)]
        release_first = times.release_first + 50e-12
        release_second = times.release_second + 50e-12
        sine_codes = event_codes(time, comparators, release_first, half)
        second_codes = event_codes(time, comparators, release_second, half)

        # INSTANTS
        trigger = first_rise(time, columns["trigger"], half, times.trigger_first - 1e-9)
        instants = np.array([falls(time, columns[f"instant{k}"], half, times.trigger_first) for k in range(CELLS)])
        instants_second = np.array([falls(time, columns[f"instant{k}"], half, times.trigger_second)
                                    for k in range(CELLS)])
        if instants_second[-1] > times.hold_second:
            raise AgreementError("the second event's line had not reached cell 15 when hold closed it")
        fit = np.polyfit(np.arange(CELLS), instants - trigger, 1)
        residual = instants - trigger - np.polyval(fit, np.arange(CELLS))
        pin_baseline = level_at(time, columns["vin"], times.burst_start - 1e-9)
        share = pin_baseline / (2 * SINE_OFFSET)      # pin over source
        # Each switch kicks the line as it opens, so the level is read just before its own instant.
        pins = np.array([level_at(time, columns["vin"], instant - 100e-12) for instant in instants_second])
        unsettled = np.max(np.abs(pins - np.array(SECOND_LEVELS)))
    except AgreementError as error:
        sys.exit(str(error))
    print(f"tap_step_ps = {fit[0] * 1e12:.2f}")
    print(f"first_tap_delay_ps = {fit[1] * 1e12:.2f}")
    print(f"instant_residual_ps = {np.sqrt(np.mean(residual ** 2)) * 1e12:.2f}")
    print(f"second_event_step_ns = {np.mean(np.diff(instants_second)) * 1e9:.3f}")
    print(f"second_event_settle_mv = {unsettled * 1e3:.3f}")
    if unsettled > SETTLED:
        sys.exit(f"the second event's levels were {unsettled * 1e3:.2f} mV off at the cells' instants")

    # MODEL EVENTS
    # The sine's phase is the one at the trigger, the model's time origin; amplitude and offset are the pin's.
    # The second event runs on the slow line's timing, where each level has settled at its cell's instant.
    phase = (2 * math.pi * SINE_FREQUENCY * (trigger - times.burst_start)) % (2 * math.pi)
    slow_fit = np.polyfit(np.arange(CELLS), instants_second - first_rise(
        time, columns["trigger"], half, times.trigger_second - 1e-9), 1)
    names = characterise.PARAMETER_NAMES
    runs = {
        "sine": ([f"sine {SINE_FREQUENCY:.6g} {2 * SINE_AMPLITUDE * share:.6f} {pin_baseline:.6f} {phase:.6f}"], fit),
        "levels": (["levels " + " ".join(f"{level:.4f}" for level in SECOND_LEVELS),
                    "levels " + " ".join(f"{level:.4f}" for level in [ALONE_LEVEL] * 15 + [SECOND_LEVELS[15]])],
                   slow_fit),
    }
    model_codes = {}
    try:
        for name, (stimulus, timing) in runs.items():
            timed = directory / f"parameters_{name}.txt"
            characterise.write_parameters(parameters, timed,
                                          {names["tap_step"]: timing[0], names["first_tap_delay"]: timing[1]})
            result = run_model(vvp, timed, stimulus, name)
            if result.trim != trim:
                raise AgreementError(f"the model's trim moved from {trim} to {result.trim} between runs")
            model_codes[name] = result.codes
    except (CharacterisationError, ModelError, AgreementError) as error:
        sys.exit(str(error))
    model = np.array([model_codes["sine"][0], model_codes["levels"][0]])
    alone = model_codes["levels"][1]

    transistor = np.array([sine_codes, second_codes])
    print("transistor sine codes: " + " ".join(map(str, sine_codes)))
    print("model sine codes:      " + " ".join(map(str, model[0])))
    print("transistor F12 codes:  " + " ".join(map(str, second_codes)))
    print("model F12 codes:       " + " ".join(map(str, model[1])))
    print(f"model late cell alone: {alone[15]}")
    print(f"code_difference_lsb = {code_difference(model, transistor)}")
    print(f"late_cell_shift_lsb = {abs(int(model[1][15]) - int(alone[15]))}")
    print(f"below_ramp_code_max = {max(second_codes[:4])}")


if __name__ == "__main__":
    main()
