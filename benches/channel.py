import os
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import shared  # noqa: E402
from yellow_ramp.readout import (ReadoutError, load_vcd, pedestal_table, read_events,  # noqa: E402
                                 subtract_pedestals)
from yellow_ramp.sinefit import fit_sine  # noqa: E402
from yellow_ramp.timebase import fixed_pattern, measure_time_offsets  # noqa: E402

VCAL = 0.55
VRAMP0 = 0.085
SPAN = 2997                   # 16 x the code difference of VCAL and VCAL/4, 16 x 187.3
STEP = 400e-12
PERIOD = 4e-9
SINE_FREQUENCY = 250e6
SINE_OFFSET = 0.35           # at the pin
SINE_AMPLITUDE = 0.22
WEAKEST_CONTROL = 0.7
FIRST_BRACKET = (0.98, 1.58)  # 400 ps needed 1.00 to 1.55 V over the corners (channel bench, extracted array)
SEARCH_RUNS = 10
SEARCH_TOLERANCE = 4e-12      # 1 % of the step; the fit takes the step from the capture, and each run costs half a minute
SHARED_POLL_S = 5
SEARCH_STOP = 70e-9           # a line slower than 3.8 ns a step does not finish, and counts as slow


class SineEvent(NamedTuple):
    name: str
    first_pulse: float
    pulses: int
    frequency: float
    phase: float           # periods of the sine at each pulse


# EVENTS
# A pedestal event after the calibration (bias wait and ten conversions, VCAL and VCAL/4 for each of five
# trials; CAL_DONE rose at 7.36 us at ff_hot and 7.91 us at ss_hot), then the sine event that the rows
# judge, then two time-base events 90 degrees apart. A sine event re-arms 1.13 to 1.18 us after the one
# before (tt, three mismatch seeds), and a larger sine at the pin (R_TERM at ss) adds up to 80 ns, so each
# time-base event has two pulses 40 ns apart from 1.3 us after the one before; a pulse that comes before
# arming is ignored, and an event that misses its pulses fails the bench.
# The time-base events use a 500 MHz sine: twice the slope of the 250 MHz one halves the time error that a
# code error of the same size gives each cell's offset.
RESET_RELEASE = 200e-9
PEDESTAL_TRIGGER = 8.8e-6
TRAIN_PERIOD = 40e-9
TIMEBASE_FREQUENCY = 500e6
SINE_EVENTS = (
    SineEvent("sine", 9.95e-6, 1, SINE_FREQUENCY, 0.5),
    SineEvent("timebase_a", 11.25e-6, 2, TIMEBASE_FREQUENCY, 0.625),
    SineEvent("timebase_b", 12.55e-6, 2, TIMEBASE_FREQUENCY, 0.875),
)
TIMEBASE_EVENTS = ("timebase_a", "timebase_b")

# The sine runs only in a burst of whole periods around each train, because a running sine sets the time step
# everywhere, and a nanosecond of it costs about half a CPU-second.
BURST_LEAD = 8e-9                                 # before the first pulse
BURST_TAIL = 20e-9                                # after the last pulse, past the last sampling instant
READOUT_TIME = 1.15e-6                            # from the last pulse, longest conversion and readout

# Without mismatch the netlist has no fixed pattern for the time base to find (the sampling instants scatter
# by 0.6 ps rms at tt), so the time-base events run only in the mismatch samples, where the row on three
# seeds judges the calibration with its own error; a nominal corner's readout takes every offset as zero.
# Measured at tt as well, the time base moved the typical residual from 0.61 to 0.72 LSB (2.1 ps rms off the
# probed instants), and the two events cost about 3 CPU-minutes a run.
MISMATCH = bool(os.environ.get("SIGNOFF_SEED"))
EVENTS = SINE_EVENTS if MISMATCH else SINE_EVENTS[:1]
STOP = EVENTS[-1].first_pulse + (EVENTS[-1].pulses - 1) * TRAIN_PERIOD + READOUT_TIME

UPPER_LEVELS = ("channel.spice",)
CHANNEL_PINS = ("vdd 0 vin vcal vramp0 vctrl trigger arm hold cal ramp_low ramp_ref trim0 trim1 trim2 trim3 trim4 "
                "ref_on ref_low stopped line_ready " + " ".join(f"comp{k}" for k in range(16)))


def upper_levels():
    """The channel level, whose blocks come from signoff's netlist, so its includes are dropped."""
    path = Path(os.environ["SIGNOFF_DIR"]) / "upper_levels.spice"
    with open(path, "w") as output:
        for level in UPPER_LEVELS:
            for line in (ROOT / "circuits" / level).read_text().splitlines():
                if not line.lower().startswith(".include"):
                    output.write(line + "\n")
    return path


def netlist_subcircuits(path):
    """Lines of each subcircuit in a netlist, lower case, continuation lines joined."""
    subcircuits, current = {}, None
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if current:
                current[-1] += " " + line.strip().lstrip("+")
            continue
        if words[0] == ".subckt":
            current = subcircuits.setdefault(words[1], [])
            current.append(line)
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return subcircuits


def instant_nodes():
    """The NMOS switch gate of each cell, in the schematic's hierarchy or as a flat net of the drawn array.

    An extracted array names the schematic's net xcell3/gate_n as xcell3_gate_n in its own subcircuit.
    """
    subcircuits = netlist_subcircuits(os.environ["SIGNOFF_NETLIST"])
    if "array" not in subcircuits:
        sys.exit("no array subcircuit in $SIGNOFF_NETLIST")
    array = subcircuits["array"]
    array_nets = {word for line in array[1:] for word in line.split()[1:]}
    nodes = []
    for cell in range(16):
        instance = next((line.split() for line in array[1:] if line.split()[0] == f"xcell{cell}"), None)
        inner = subcircuits.get([word for word in instance if "=" not in word][-1], []) if instance else []
        if any("gate_n" in line.split()[1:] for line in inner[1:]):
            nodes.append(f"xchannel.xarray.xcell{cell}.gate_n")
        elif f"xcell{cell}_gate_n" in array_nets:
            nodes.append(f"xchannel.xarray.xcell{cell}_gate_n")
        else:
            sys.exit(f"cell {cell}: no switch gate net gate_n, in the cell or flat, in $SIGNOFF_NETLIST")
    return nodes


def header(title):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {upper_levels()}"]
    return "\n".join(lines) + "\n"


def pins_and_supply(supply):
    return f"""
vdd vdd 0 {supply}
vcal vcal_pin 0 {VCAL}
rcal vcal_pin vcal 5
vramp0 vramp0_pin 0 {VRAMP0}
rramp0 vramp0_pin vramp0 5
"""


def run_ngspice(deck, name):
    directory = Path(os.environ["SIGNOFF_DIR"])
    path = directory / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name}: see {name}.log")
    return result.stdout


def measured(output, name):
    # A measure pads its name to 20 characters, so a longer name meets its '=' with no space between.
    for line in output.splitlines():
        words = line.replace("=", " = ", 1).split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    return None


def delay_step(vdd, vctrl, run):
    """Mean tap-to-tap step of the channel's own line after a trigger; None if the line is too slow to finish."""
    deck = header("delay-line step at one control") + pins_and_supply(vdd) + f"""
.csparam half={{vdd/2}}
vctrl vctrl 0 {vctrl:.5f}
vin_source vin_open 0 {2 * SINE_OFFSET}
rin_source vin_open vin 50
varm arm 0 pwl(0 0 1n 0 1.1n {vdd})
vhold hold 0 0
vcal_gate cal 0 0
vlow ramp_low 0 0
vref ramp_ref 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vref_on ref_on 0 0
vref_low ref_low 0 0
vtrigger_source trigger_open 0 pulse(0 {vdd} 3n 100p 100p 100n 400n)
rtrigger trigger_open trigger 50
xchannel {CHANNEL_PINS} channel
.options klu
.control
save v(xchannel.tap1) v(xchannel.tap15)
stop when v(xchannel.tap15) < $&half
tran 0.1n {SEARCH_STOP}
meas tran first when v(xchannel.tap1)=$&half fall=1
meas tran last when v(xchannel.tap15)=$&half fall=1
let step = (last - first) / 14
print step
.endc
.end
"""
    return measured(run_ngspice(deck, f"search_{run}"), "step")


def find_control(vdd):
    """VCTRL for a 400 ps step on the channel's own line.

    False position (Illinois) on the step rate, which is close to linear in VCTRL; a line too slow to
    finish counts as a rate of zero. The first bracket is the range that the corners and seeds have
    needed; an end that does not hold 400 ps moves out to the end of the control range.
    """
    def error(step):
        return (0.0 if step is None else 1 / step) - 1 / STEP

    runs = iter(range(SEARCH_RUNS))
    low, high = FIRST_BRACKET
    step_low, step_high = delay_step(vdd, low, next(runs)), delay_step(vdd, high, next(runs))
    if step_low is not None and step_low < STEP:
        high, step_high = low, step_low
        low = WEAKEST_CONTROL
        step_low = delay_step(vdd, low, next(runs))
    elif step_high is None or step_high > STEP:
        low, step_low = high, step_high
        high = vdd
        step_high = delay_step(vdd, high, next(runs))
    if step_high is None or step_high > STEP or (step_low is not None and step_low < STEP):
        sys.exit(f"400 ps is out of the control range: {step_low} at {low} V, {step_high} at {high} V")
    error_low, error_high = error(step_low), error(step_high)
    kept = None
    for run in runs:
        middle = high - error_high * (high - low) / (error_high - error_low)
        step = delay_step(vdd, middle, run)
        if step is not None and abs(step - STEP) < SEARCH_TOLERANCE:
            return middle
        if error(step) < 0:
            low, error_low = middle, error(step)
            if kept == "low":
                error_high /= 2
            kept = "low"
        else:
            high, error_high = middle, error(step)
            if kept == "high":
                error_low /= 2
            kept = "high"
    sys.exit(f"no step within {SEARCH_TOLERANCE * 1e12} ps of 400 ps after {SEARCH_RUNS} runs")


def shared_control(vdd):
    """find_control's VCTRL, the CPU seconds that found it, and whether this bench searched.

    The channel and agreement benches search the same line at each corner, so the first to ask searches and
    the other reads its result.
    """
    def search():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        control = find_control(vdd)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return control, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    folder = shared.shared_folder("control", [
        Path(os.environ["SIGNOFF_HEADER"]).read_bytes(), shared.without_comments(os.environ["SIGNOFF_NETLIST"]),
        upper_levels().read_bytes(), f"{vdd}".encode()])
    try:
        (control, seconds), searched = shared.computed_once(folder, search, SHARED_POLL_S)
    except shared.SharedError as error:
        sys.exit(str(error))
    return control, seconds, searched


def train(event):
    return [event.first_pulse + pulse * TRAIN_PERIOD for pulse in range(event.pulses)]


def burst(event):
    """Start and end of the sine burst of an event, a whole number of periods apart."""
    pulses, period = train(event), 1 / event.frequency
    start = pulses[0] - (np.ceil(BURST_LEAD / period) + event.phase) * period
    periods = np.ceil((pulses[-1] + BURST_TAIL - start) / period)
    return start, start + periods * period


def trigger_pwl(vdd):
    edges = [PEDESTAL_TRIGGER] + [edge for event in EVENTS for edge in train(event)]
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.7e} 0", f"{edge + 200e-12:.7e} {vdd}", f"{edge + 20e-9:.7e} {vdd}",
                   f"{edge + 20.2e-9:.7e} 0"]
    return " ".join(points)


def sine_sources():
    """Series sources that add the sine at the pin's source in each burst and take it off again."""
    lines, node = [], "vin_open"
    for index, event in enumerate(EVENTS):
        start, end = burst(event)
        amplitude = 2 * SINE_AMPLITUDE
        lines += [f"vsignal{index} {node} on{index} sin(0 {amplitude} {event.frequency} {start:.7e} 0 0)",
                  f"vsignal{index}_end on{index} off{index} sin(0 {-amplitude} {event.frequency} {end:.7e} 0 0)"]
        node = f"off{index}"
    lines.append(f"vbaseline {node} 0 {2 * SINE_OFFSET}")
    return "\n".join(lines)


def edge_measures(event, window_start, nodes):
    """Control lines that print, for one event, the first fall of tap 0 and each probe's fall after it.

    A measure keeps only seven digits, 10 ps at 10 us, so each fall is taken against tap 0's.
    """
    reference = nodes["tap"][0]
    lines = [f"meas tran {event}_start when v({reference})=$&half fall=1 td={window_start:.7e}"]
    for kind, kind_nodes in nodes.items():
        for cell, node in enumerate(kind_nodes):
            lines.append(f"meas tran {kind}_{event}_{cell} trig v({reference}) val=$&half fall=1 "
                         f"td={window_start:.7e} targ v({node}) val=$&half fall=1 td={window_start:.7e}")
    return "\n".join(lines)


def edge_times(output, event, nodes):
    """Start of an event and the fall times of each kind of probe against tap 0's, in s."""
    start = measured(output, f"{event}_start")
    if start is None:
        sys.exit(f"tap 0 did not fall in the {event} event: see channel.log")
    times = {}
    for kind, kind_nodes in nodes.items():
        values = [measured(output, f"{kind}_{event}_{cell}") for cell in range(len(kind_nodes))]
        missing = [cell for cell, value in enumerate(values) if value is None]
        if missing:
            sys.exit(f"no {kind} fall in the {event} event for cells {missing}: see channel.log")
        times[kind] = np.array(values)
    return start, times


def pattern_ps(times):
    return np.sqrt(np.mean(fixed_pattern(times) ** 2)) * 1e12


def channel_deck(vdd, vctrl, nodes):
    span_bits = "\n".join(
        f"aspan{bit} span{bit}_d {'tie_high' if (SPAN >> bit) & 1 else 'tie_low'}" for bit in range(12)) + \
        "\n.model tie_high d_pullup\n.model tie_low d_pulldown"
    logic_inputs = "clk_d rst_d stopped_d ready_d " + " ".join(f"comp{k}_d" for k in range(16)) + " " + \
        " ".join(f"span{bit}_d" for bit in range(12))
    outputs = ["arm", "hold", "cal", "ramp_low", "ramp_ref"] + [f"trim{bit}" for bit in range(5)] + \
        [f"code{bit}" for bit in range(8)] + [f"cell{bit}" for bit in range(4)] + \
        ["valid", "cal_done", "cal_fail", "ref_on", "ref_low"]
    digital_outputs = [f"code{bit}" for bit in range(8)] + [f"cell{bit}" for bit in range(4)] + \
        ["valid", "cal_done", "cal_fail"]
    analog_outputs = [name for name in outputs if name not in digital_outputs]
    readout = [f"{name}_d" for name in ["valid"] + [f"cell{bit}" for bit in range(4)] +
               [f"code{bit}" for bit in range(8)] + [f"trim{bit}" for bit in range(5)] + ["cal_done", "cal_fail"]]
    return header("channel: calibration, pedestal capture and a 250 MHz sine") + \
        pins_and_supply(f"pwl(0 0 100n {vdd})") + f"""
vctrl vctrl 0 {vctrl:.5f}
.csparam half={{vdd/2}}

* INPUT FROM 50 OHM
* The baseline carries the pedestal capture, and a burst of the sine each sine event.
{sine_sources()}
rsignal vin_open vin 50

* CLOCK, RESET, TRIGGER AND SPAN
* CLK and SPAN reach only the logic, so they are digital sources; the clock's delay stands for the clock tree
* and the registers' clock-to-output time. The logic outputs that drive the channel reach it with 100 ps
* edges. The readout stays digital and is written as a value-change file: without its bridges the transient
* at tt took 5 % fewer time points.
vclock_control clock_control 0 0
aclock clock_control clk_d clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{1 / PERIOD} {1 / PERIOD}] duty_cycle=0.5 init_phase=0
+ rise_delay=300p fall_delay=300p
vreset rst_open 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {vdd})
rreset rst_open rst_n 50
vtrigger_source trigger_open 0 pwl({trigger_pwl(vdd)})
rtrigger trigger_open trigger 50
{span_bits}

xchannel {CHANNEL_PINS} channel

* LOGIC
ainputs [rst_n stopped line_ready {" ".join(f"comp{k}" for k in range(16))}]
+ [rst_d stopped_d ready_d {" ".join(f"comp{k}_d" for k in range(16))}] input_bridge
.model input_bridge adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=50p fall_delay=50p
* d_cosim fills a Verilog vector from its most significant bit, so both lists run from the top bit down.
alogic [{" ".join(reversed(logic_inputs.split()))}] [{" ".join(o + "_d" for o in reversed(outputs))}] channel_logic
.model channel_logic d_cosim simulation="ivlng" sim_args=["{ROOT / 'build' / 'rtl' / 'channel_cosim.vvp'}"]
aoutputs [{" ".join(o + "_d" for o in analog_outputs)}] [{" ".join(analog_outputs)}] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
{chr(10).join(f"c{o} {o} 0 10f" for o in analog_outputs)}

* The logic outputs set the time step where it matters; elsewhere 4 ns steps carry the ramp. Trapezoidal
* integration left a numerical scatter in the charge held on each Cs: at tt without mismatch the fit residual
* was 0.82 LSB with trapezoidal steps and 0.61 LSB with Gear's. Device bypass skips the devices whose
* terminals have not moved, most of the channel between events: at tt it took a third off the transient and
* moved the residual from 0.520 to 0.533 LSB.
.options klu method=gear bypass=1
.control
save ramp_ref vin v(xchannel.ramp) {" ".join(f"v({n})" for k in nodes.values() for n in k)}
tran 1n {STOP} 0 4n
{chr(10).join(edge_measures(event.name, event.first_pulse, nodes) for event in EVENTS)}
meas tran pin_baseline find v(vin) at={PEDESTAL_TRIGGER}
print pin_baseline
meas tran release_ped find v(xchannel.ramp) when v(ramp_ref)=$&half fall=1 td={PEDESTAL_TRIGGER:.7e}
meas tran release_sine find v(xchannel.ramp) when v(ramp_ref)=$&half fall=1 td={EVENTS[0].first_pulse:.7e}
let ramp_release_first_mv = 1e3 * abs(release_ped - {VRAMP0})
let ramp_release_second_mv = 1e3 * abs(release_sine - {VRAMP0})
print ramp_release_first_mv
print ramp_release_second_mv
eprvcd {" ".join(readout)} > readout.vcd
.endc
.end
""", readout


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vctrl, seconds, searched = shared_control(vdd)
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"control_search_cpu_s = {seconds:.1f}")
    print(f"control_searched_here = {int(searched)}")

    nodes = {"tap": [f"xchannel.tap{cell}" for cell in range(16)], "instant": instant_nodes()}
    deck, readout = channel_deck(vdd, vctrl, nodes)
    output = run_ngspice(deck, "channel")
    for name in ("ramp_release_first_mv", "ramp_release_second_mv"):
        value = measured(output, name)
        if value is None:
            sys.exit(f"{name} was not measured: see channel.log")
        print(f"{name} = {value:.4f}")

    # The pin voltage follows R_TERM against the 50 ohm source, so the applied sine is the one at the pin.
    pin_baseline = measured(output, "pin_baseline")
    if pin_baseline is None:
        sys.exit("the pin baseline was not measured: see channel.log")
    pin_share = pin_baseline / SINE_OFFSET
    print(f"termination_ohm = {50 * pin_share / (2 - pin_share):.2f}")

    # SAMPLING TIMES
    # Every sine event must have stopped where its burst was running, with a period to spare each side.
    instants = {}
    for event in EVENTS:
        start, edges = edge_times(output, event.name, nodes)
        first, last = start + edges["instant"].min(), start + edges["instant"].max()
        burst_start, burst_end = burst(event)
        if first < burst_start + 1 / event.frequency or last > burst_end - 1 / event.frequency:
            sys.exit(f"the {event.name} event sampled from {first * 1e6:.4f} to {last * 1e6:.4f} us, outside its "
                     f"sine burst from {burst_start * 1e6:.4f} to {burst_end * 1e6:.4f} us")
        print(f"{event.name} event stopped at {start * 1e6:.4f} us")
        instants[event.name] = edges["instant"]
        if event.name == "sine":
            for kind in nodes:
                print(f"{kind}_pattern_ps = {pattern_ps(edges[kind]):.3f}")

    try:
        time, columns = load_vcd(Path(os.environ["SIGNOFF_DIR"]) / "readout.vcd", readout, 1.0)
        events = read_events(time, columns["valid_d"], [columns[f"cell{b}_d"] for b in range(4)],
                             [columns[f"code{b}_d"] for b in range(8)], PERIOD, 0.5)
    except ReadoutError as error:
        sys.exit(str(error))
    trim = sum(int(columns[f"trim{b}_d"][-1] > 0.5) << b for b in range(5))
    print(f"trim = {trim}")
    print(f"cal_done = {int(columns['cal_done_d'][-1] > 0.5)}")
    print(f"cal_fail = {int(columns['cal_fail_d'][-1] > 0.5)}")
    if len(events) != 1 + len(EVENTS):
        sys.exit(f"expected a pedestal readout and {len(EVENTS)} sine readouts, found {len(events)} readouts")
    baseline, captures = events[0], dict(zip((event.name for event in EVENTS), events[1:]))
    print("pedestal codes: " + " ".join(map(str, baseline)))
    for name, codes in captures.items():
        print(f"{name} codes: " + " ".join(map(str, codes)))

    # PEDESTALS AND TIME BASE
    # The transient is noiseless, so its one baseline event stands for the readout's average of many.
    table = pedestal_table([baseline], events=1)
    corrected = {name: subtract_pedestals(codes, table) for name, codes in captures.items()}
    offsets = np.zeros(16)
    if MISMATCH:
        timebase = measure_time_offsets([corrected[name] for name in TIMEBASE_EVENTS], TIMEBASE_FREQUENCY, STEP)
        offsets = timebase.offsets
        gap = np.degrees(np.angle(np.exp(1j * (timebase.phases[1] - timebase.phases[0]))))
        print(f"timebase_phase_gap_deg = {gap:.1f}")
        print(f"timebase_pattern_ps = {np.sqrt(np.mean(offsets ** 2)) * 1e12:.3f}")
        print(f"timebase_against_instants_ps = "
              f"{np.sqrt(np.mean((offsets - fixed_pattern(instants['sine'])) ** 2)) * 1e12:.3f}")
        print("timebase offsets ps: " + " ".join(f"{offset * 1e12:.1f}" for offset in offsets))
    else:
        print("time base: not measured without mismatch; every offset is zero")

    # FIT OF THE SINE EVENT
    plain = fit_sine(corrected["sine"], SINE_FREQUENCY, STEP)
    fit = fit_sine(corrected["sine"], SINE_FREQUENCY, STEP, time_offsets=offsets)
    lsb = 0.75 * VCAL / (SPAN / 16)
    print(f"residual_without_timebase_lsb = {plain.residual_rms:.4f}")
    print(f"fit_residual_lsb = {fit.residual_rms:.4f}")
    print(f"fit_amplitude_lsb = {fit.amplitude:.3f}")
    print(f"fit_offset_lsb = {fit.offset:.3f}")
    print(f"fit_step_ps = {fit.step * 1e12:.2f}")
    print(f"amplitude_error_pct = {abs(fit.amplitude * lsb / (SINE_AMPLITUDE * pin_share) - 1) * 100:.3f}")
    print(f"offset_error_lsb = {abs(fit.offset - (pin_baseline - VRAMP0) / lsb):.3f}")
    print(f"step_error_pct = {abs(fit.step / STEP - 1) * 100:.3f}")

    with open(Path(os.environ["SIGNOFF_DIR"]) / "capture.csv", "w") as capture:
        capture.write(f"# fit amplitude {fit.amplitude} phase {fit.phase} offset {fit.offset} step {fit.step}\n")
        capture.write("cell,pedestal_code,sine_code,corrected_code,time_offset_ps\n")
        for cell, (pedestal, code, value, offset) in enumerate(
                zip(baseline, captures["sine"], corrected["sine"], offsets)):
            capture.write(f"{cell},{pedestal},{code},{value:.3f},{offset * 1e12:.3f}\n")


if __name__ == "__main__":
    main()
