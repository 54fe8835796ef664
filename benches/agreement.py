import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import characterise  # noqa: E402
from channel import (CHANNEL_PINS, SINE_AMPLITUDE, SINE_FREQUENCY, SINE_OFFSET, VCAL, VRAMP0,  # noqa: E402
                     instant_nodes, shared_control, upper_levels)
from characterise import CharacterisationError, run_deck  # noqa: E402
from model import ModelError, compile_model, run_model  # noqa: E402

CELLS = 16
PERIOD = 4e-9
FULL = 255
STEP = 400e-12

# SECOND EVENT
# Cells 0 to 3 below VRAMP0 (they must read 0), 4 to 14 firing early at 0.1 V and cell 15 late at 0.6 V. The
# source steps halfway between the instants of cells 3 and 4 and of cells 14 and 15, as the model's levels do.
SECOND_LEVELS = [0.0] * 4 + [0.1] * 11 + [0.6]
CHANGES = (3, 14)             # the source changes after these cells' instants
ALONE_LEVEL = 0.7             # above the ramp's top, so that such a cell never fires
SETTLED = 2e-3                # pin level before each cell's instant against its target, under an LSB
AFTER_SAMPLING = 20e-9         # from the first trigger, the pin leaves the sine for the second event's first level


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


def schedule(step=STEP):
    """Times of both events, with the line's window taken half as long again as 16 steps."""
    on_grid = lambda time: math.ceil(time / PERIOD) * PERIOD  # noqa: E731
    trigger_first = 30e-9
    release_first = on_grid(trigger_first + 16e-9)
    end_first = release_first + (FULL + 1) * PERIOD
    line = CELLS * 1.5 * step
    # ARM comes back 12 cycles after the first conversion ends, and TRIGGER follows 30 ns later.
    trigger_second = end_first + 12 * PERIOD + 30e-9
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


def held_nodes(gates):
    """Each cell's held node, named as its switch gate is."""
    return [node[:-len("gate_n")] + "hold" for node in gates]


def transistor_deck(vdd, trim, control, division, times):
    pin_gain, pin_offset = division
    nodes = instant_nodes()
    holds = held_nodes(nodes)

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
    changes = "\n".join(
        f"bchange{k} change{k}_drive 0 v = 0.5 * (1 + tanh(({half} - v({nodes[k]})) * 20))\n"
        f"rchange{k} change{k}_drive change{k}_line 50\n"
        f"tchange{k} change{k}_line 0 change{k} 0 z0=50 td={STEP / 2:.4e}\n"
        f"rchange{k}_end change{k} 0 50" for k in CHANGES)
    after_sampling = times.trigger_first + AFTER_SAMPLING
    saved = " ".join(f"v({node})" for node in ["vin", "trigger", "ramp_ref", "xchannel.ramp"] +
                     [f"comp{k}" for k in range(CELLS)] + nodes + holds)
    return characterise.header("channel's analog blocks at the model's trim: a 250 MHz sine, then 15 early cells "
                               "and one late") + f""".include {upper_levels()}

vdd vdd 0 {vdd}
vcal_source vcal_pin 0 {VCAL}
rcal vcal_pin vcal 5
vramp0_source vramp0_pin 0 {VRAMP0}
rramp0 vramp0_pin vramp0 5
vctrl vctrl 0 {control:.5f}

* INPUT FROM 50 OHM
* The baseline carries the sine burst of the first event. In the second, each step follows the switch gate of
* cell 3 or 14 through a matched line of half a step, so that it falls halfway between two instants as in the
* model's levels. The line is the bench's only way to delay a level by a fixed time.
vbaseline vin_open first_on {pwl([(0, 2 * SINE_OFFSET), (after_sampling, 2 * SINE_OFFSET), (after_sampling + 1e-9, second[0])])}
vsignal first_on first_off sin(0 {amplitude} {SINE_FREQUENCY} {times.burst_start:.7e} 0 0)
vsignal_end first_off steps sin(0 {-amplitude} {SINE_FREQUENCY} {times.burst_end:.7e} 0 0)
vgate gate 0 {pwl([(0, 0), (times.end_first + 2 * PERIOD, 0), (times.end_first + 2 * PERIOD + 1e-9, 1)])}
{changes}
bsteps steps 0 v = v(gate) * ({second[4] - second[0]:.6f} * 2 * v(change{CHANGES[0]})
+ + {second[15] - second[4]:.6f} * 2 * v(change{CHANGES[1]}))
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

* The held charge needs Gear's integration and a tight tolerance, as in the characterisation; the ramp runs at
* steps of up to 4 ns. At reltol=1e-3 the held levels of the cells at 0.1 V scattered by 10 mV and the sine's
* codes moved by up to 7 against reltol=1e-4 (tt), for 1.8 times less time.
.options klu method=gear reltol=1e-4
.control
set num_threads=1
save {saved}
tran 1n {times.stop:.7e} 0 {PERIOD}
wrdata transistor.txt {saved}
.endc
.end
""", ["vin", "trigger", "ramp_ref", "ramp"] + [f"comp{k}" for k in range(CELLS)] + \
        [f"instant{k}" for k in range(CELLS)] + [f"held{k}" for k in range(CELLS)]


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
        parameters, figures, seconds, computed = characterise.shared_characterisation()
    except CharacterisationError as error:
        sys.exit(str(error))
    parameter_file = directory / "parameters.txt"
    characterise.write_parameters(parameters, parameter_file)
    characterise.report(parameters, figures, seconds, computed)
    division = (figures["pin_gain"], figures["pin_offset"])

    try:
        # MODEL CALIBRATION
        vvp = compile_model(directory)
        trim = run_model(vvp, parameter_file, ["dc 0.35"], "calibration").trim
        print(f"model_trim = {trim}")

        # CONTROL
        # The channel bench's search, on the whole channel: the line alone on its tap loads ran 18 % slow in
        # the channel, whose drawn array loads each tap with its wiring.
        control, search_seconds, searched = shared_control(vdd)
        print(f"vctrl_v = {control:.4f}")
        print(f"control_search_cpu_s = {search_seconds:.1f}")
        print(f"control_searched_here = {int(searched)}")

        # TRANSISTORS
        times = schedule()
        deck, names = transistor_deck(vdd, trim, control, division, times)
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
        # Each switch kicks the line as it opens, so the level is read just before its own instant. The cell
        # just after each change samples a level still on its way, as the model's does, and is left out.
        pins = np.array([level_at(time, columns["vin"], instant - 100e-12) for instant in instants_second])
        settled_cells = [k for k in range(CELLS) if k - 1 not in CHANGES]
        unsettled = np.max(np.abs(pins - np.array(SECOND_LEVELS))[settled_cells])
    except AgreementError as error:
        sys.exit(str(error))
    # HELD LEVELS
    # Each cell's held node once the line has closed and again at the release, in mV, to tell a held level that
    # moves after sampling from a late comparator.
    for name, instant in (("sine", times.trigger_first + 12e-9), ("F12", times.hold_second)):
        release = release_first if name == "sine" else release_second
        for label, at in (("closed", instant), ("release", release - 1e-9)):
            held = [1e3 * level_at(time, columns[f"held{k}"], at) for k in range(CELLS)]
            print(f"transistor {name} held at {label}, mV: " + " ".join(f"{level:.2f}" for level in held))
    ramp_start = [1e3 * level_at(time, columns["ramp"], release_second + delay) for delay in (0, 20e-9, 40e-9, 80e-9)]
    print("transistor F12 ramp 0, 20, 40, 80 ns after release, mV: " + " ".join(f"{level:.2f}" for level in ramp_start))
    print(f"tap_step_ps = {fit[0] * 1e12:.2f}")
    print(f"first_tap_delay_ps = {fit[1] * 1e12:.2f}")
    print(f"instant_residual_ps = {np.sqrt(np.mean(residual ** 2)) * 1e12:.2f}")
    print(f"second_event_step_ns = {np.mean(np.diff(instants_second)) * 1e9:.3f}")
    print(f"second_event_settle_mv = {unsettled * 1e3:.3f}")
    if unsettled > SETTLED:
        print(f"warning: the second event's settled levels were {unsettled * 1e3:.2f} mV off at the cells' instants")

    # MODEL EVENTS
    # The sine's phase is the one at the trigger, the model's time origin. Amplitude and offset are the source's
    # through the pin's DC division from the characterisation: a pin level read from the run's output falls
    # between two of its saved points at the burst's start and read 21 mV high.
    pin_gain, pin_offset = division
    phase = (2 * math.pi * SINE_FREQUENCY * (trigger - times.burst_start)) % (2 * math.pi)
    second_fit = np.polyfit(np.arange(CELLS), instants_second - first_rise(
        time, columns["trigger"], half, times.trigger_second - 1e-9), 1)
    names = characterise.PARAMETER_NAMES
    amplitude, offset = 2 * SINE_AMPLITUDE * pin_gain, 2 * SINE_OFFSET * pin_gain + pin_offset
    # The held levels follow the pin's later travel, so the model's pin leaves the sine as the transistors' does,
    # halfway through its 1 ns ramp to the second event's first level.
    sine_end = times.trigger_first + AFTER_SAMPLING + 0.5e-9 - trigger
    sine = f"sine {SINE_FREQUENCY:.6g} {amplitude:.6f} {offset:.6f}"
    runs = {
        "sine": ([f"{sine} {phase:.6f} {sine_end:.6e} {SECOND_LEVELS[0]:.4f}"], fit),
        "levels": (["levels " + " ".join(f"{level:.4f}" for level in SECOND_LEVELS),
                    "levels " + " ".join(f"{level:.4f}" for level in [ALONE_LEVEL] * 15 + [SECOND_LEVELS[15]])],
                   second_fit),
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
    print(f"sine_difference_lsb = {code_difference(model[0], transistor[0])}")
    print(f"early_event_difference_lsb = {code_difference(model[1], transistor[1])}")
    print(f"code_difference_lsb = {code_difference(model, transistor)}")
    print(f"late_cell_shift_lsb = {abs(int(model[1][15]) - int(alone[15]))}")
    print(f"below_ramp_code_max = {max(second_codes[:4])}")
    print(f"bench_cpu_s = {characterise.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
