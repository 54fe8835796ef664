import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import shared  # noqa: E402
from channel import VCAL, VRAMP0, measured, netlist_subcircuits  # noqa: E402

# MODEL PARAMETER NAMES
# The model reads one `name value` a line in SI units. Each quantity is written under the name in this table,
# so a rename in the model is one edit here. The text beside each name defines the quantity as measured.
PARAMETER_NAMES = {
    "clock_period": "clock_period_s",                   # count period
    "vcal": "vcal_v",                                   # calibration reference at the pin
    "vramp0": "vramp0_v",                               # ramp start level at the pin
    "tap_step": "tap_step_s",                           # sampling step, cell to cell
    "first_tap_delay": "first_tap_delay_s",             # trigger's rising edge to the sampling instant of cell 0
    "units": "units_n0",                                # base units of the ramp source, counted in the netlist
    "ramp_capacitance": "ramp_capacitance_f",           # ramp node at 0.35 V with every comparator unfired
    "unit_current": "ramp_unit_current_a",              # base current over units_n0
    "bit_current": "ramp_bit_current_a_{bit}",          # current added by one trim bit
    "reset_error": "ramp_reset_error_v",                # ramp start, extrapolated to the release, less VRAMP0
    "curvature": "ramp_curvature",                      # slope after 256 periods over the slope at release, less 1
    "sampler_gain": "sampler_gain_{cell}",              # held = gain * vin + pedestal + slope * (vin - 0.35 V)
                                                        # + curvature * (vin - 0.35 V)^2
    "sampler_pedestal": "sampler_pedestal_v_{cell}",    # pedestal at 0.35 V
    "pedestal_slope": "sampler_pedestal_slope",         # V/V
    "pedestal_curvature": "sampler_pedestal_curvature",  # V/V^2
    "sampler_pole": "sampler_pole_hz_{cell}",           # from the 50 ohm source with the cells before it holding,
                                                        # from the phase at 250 MHz
    "sampler_aperture": "sampler_aperture_s",           # switch gate at VDD/2 to the instant that the held level
                                                        # of a 250 MHz sine stands for
    "sampler_feedthrough": "sampler_feedthrough_{cell}",  # held level change over the pin's while holding
    "calibration_gain": "calibration_gain_{cell}",      # held = gain * bus + pedestal through the calibration gates,
    "calibration_pedestal": "calibration_pedestal_v_{cell}",  # against the model's bus levels
    "comparator_offset": "comparator_offset_v_at_{level}",  # static trip, ramp less held, at held levels
    "comparator_delay": "comparator_delay_s_at_{level}",    # ramp crossing the trip level to COMP at VDD/2
    "ramp_load": "comparator_ramp_load_f",              # ramp-side capacitance added when a comparator fires
    "reference_ratio": "reference_ratio",               # VCAL/4 bus level over VCAL
    "reference_error": "reference_bus_error_v",         # bus on VCAL/4 when the gates open, less its settled level
}
LEVEL_NAMES = {0.1: "0p1", 0.35: "0p35", 0.6: "0p6"}

CELLS = 16
BITS = 5
PERIOD = 4e-9
PIN_OHM = 5                   # VRAMP0 and VCAL, as the channel bench drives them
TAP_STEP = 400e-12
FIRST_TAP_DELAY = 1.5e-9      # the model's DC events do not depend on it; the agreement bench measures both
BENCH_SLOPE = 0.55e6          # ramp of the array decks, V/s
# Without mismatch every cell trips 0.25 to 0.66 mV below its level over the corners (model bench, clean-clone
# .ci/run of 2026-12-21), and each point of the DC sweep costs about 5 CPU-seconds; a trip outside the window
# leaves its measure unset, and the characterisation fails.
STATIC_BELOW = 0.003
STATIC_ABOVE = 0.0015
LEVELS = (0.1, 0.35, 0.6)
MIDDLE = 0.35
CAPACITANCE_FREQUENCY = 1e6
SINE_FREQUENCY = 250e6
APERTURE_AMPLITUDE = 0.22     # at the pin, as in the channel's sine
APERTURE_MAX_STEP = 20e-12
APERTURE_RESIDUAL = 0.05      # of the amplitude, rms, above which the held levels do not follow the sine
FEED_STEP = 0.2               # at the source, 0.1 V at the pin
TRIMS = (0, 1, 2, 4, 8, 16)


class CharacterisationError(RuntimeError):
    pass


def directory():
    return Path(os.environ["SIGNOFF_DIR"])


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def header(title):
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"]) + "\n"


CPU_SECONDS = {}


def run_deck(name, deck):
    """Runs one deck in $SIGNOFF_DIR and returns its output; its CPU time is kept by name."""
    path = directory() / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory(), capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (directory() / f"{name}.log").write_text(output)
    fatal = ("timestep too small", "simulation(s) aborted", "singular matrix", "no such vector", "error:")
    lines = [line for line in output.lower().splitlines() if any(word in line for word in fatal)]
    if result.returncode != 0 or lines:
        raise CharacterisationError(f"ngspice failed on {name}: see {name}.log")
    return output


def values(output, names, deck):
    """Measured values by name; a missing or non-finite one fails the characterisation."""
    found = {}
    for name in names:
        try:
            value = measured(output, name)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise CharacterisationError(f"{name} was not measured in {deck}: see {deck}.log")
        found[name] = value
    return found


# NODES
def array_nodes(net):
    """A net of each cell, in the schematic's hierarchy or as a flat net of the drawn array."""
    subcircuits = netlist_subcircuits(os.environ["SIGNOFF_NETLIST"])
    if "array" not in subcircuits:
        raise CharacterisationError("no array subcircuit in $SIGNOFF_NETLIST")
    lines = subcircuits["array"][1:]
    nets = {word for line in lines for word in line.split()[1:]}
    nodes = []
    for cell in range(CELLS):
        flat = f"xcell{cell}_{net.replace('.', '_')}"
        if flat in nets:
            nodes.append(f"xarray.{flat}")
        elif any(line.split()[0] == f"xcell{cell}" for line in lines):
            nodes.append(f"xarray.xcell{cell}.{net}")
        else:
            raise CharacterisationError(f"cell {cell}: no net {net} in the array of $SIGNOFF_NETLIST")
    return nodes


def base_units():
    """Base units of the ramp source, counted as the instances that steer the base group onto the ramp."""
    subcircuits = netlist_subcircuits(os.environ["SIGNOFF_NETLIST"])
    lines = subcircuits.get("ramp", [])[1:]
    count = sum(1 for line in lines if line.split()[0].startswith("xmsource_base_"))
    if count == 0:
        raise CharacterisationError("no base unit sources (xmsource_base_*) in the ramp of $SIGNOFF_NETLIST")
    return count


# SOURCES
def bias_lines(vdd):
    return f"""vdd vdd 0 {vdd}
vctrl_source vctrl_open 0 1.0
rctrl vctrl_open vctrl 1k
xbias vdd 0 vctrl vn vp icomp vbp_ramp vbc_ramp bias
"""


def comparator_reference():
    # The array's own reference diode, so that icomp has its load outside the array decks.
    return "xreference icomp icomp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58\n"


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


# RAMP
def edge_points(time, before, after):
    """Two PWL points of a 100 ps edge at a time given by a control-section expression."""
    return [(time, before), (f"{time} + 100p", after)]


def ramp_block(vdd, array_load):
    """The ramp block with the array's unfired load: current at each trim and capacitance with the node held,
    then one transient of every trim with resets between.

    Each ramp runs until 0.66 V at the slope that its held current gives and 5% more, then resets as the
    sequencer does: 8 cycles to VSS, one cycle open, 32 cycles to VRAMP0. The first ramp starts from the
    operating point on VRAMP0; every later one follows a full reset from the top.
    """
    buffers = ["rst_low", "rst_ref"] + [f"trim{bit}" for bit in range(BITS)]
    deck = header("ramp current, capacitance and slope at each trim") + bias_lines(vdd) + comparator_reference() + f"""
xramp vdd 0 vbp_ramp vbc_ramp trim0 trim1 trim2 trim3 trim4 rst_low rst_ref vramp0 ramp ramp
carray ramp 0 {array_load:.6e}   $ the array's ramp-side load, unfired, from the array deck
vprobe probe 0 dc {MIDDLE} ac 1
rprobe probe ramp 1m
vstart vramp0_source 0 {VRAMP0}
rstart vramp0_source vramp0 {PIN_OHM}

* LOGIC BUFFERS
* As in the channel: kit buffers and 20 fF of wire, driven with 100 ps edges.
vrst_low_source rst_low_d 0 dc 0 pwl(0 0 1 0)
vrst_ref_source rst_ref_d 0 dc 0 pwl(0 {vdd} 1 {vdd})
{chr(10).join(f"vtrim{bit}_source trim{bit}_d 0 dc 0 pwl(0 0 1 0)" for bit in range(BITS))}
{chr(10).join(f"xbuffer_{name} {name}_d 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in buffers)}
{chr(10).join(f"cwire_{name} {name} 0 20f" for name in buffers)}

.options klu method=gear
.control
set num_threads=1

* CURRENT AT EACH TRIM
"""
    for trim in TRIMS:
        deck += "".join(f"alter vtrim{bit}_source dc = {vdd if on else 0}\n" for bit, on in enumerate(trim_bits(trim)))
        deck += f"op\nlet current_{trim} = i(vprobe)\nprint current_{trim}\nset current_{trim} = \"$&current_{trim}\"\n"
    deck += "".join(f"alter vtrim{bit}_source dc = 0\n" for bit in range(BITS))
    deck += "\n* CAPACITANCE\n"
    for index, level in sorted(enumerate(LEVELS), key=lambda item: item[1] == MIDDLE):
        deck += f"""alter vprobe dc = {level}
ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}
let capacitance_{index} = -imag(i(vprobe)) / (2 * pi * {CAPACITANCE_FREQUENCY})
print capacitance_{index}
"""

    # SCHEDULE
    # Worked out in the control section from the held currents, so that the block is set up once.
    middle = LEVELS.index(MIDDLE)
    deck += f"\n* SCHEDULE\nlet time = {5 * PERIOD}\n"
    for index, trim in enumerate(TRIMS):
        deck += f"""let release_{index} = time
let reset_{index} = time + ceil(1.05 * {0.66 - VRAMP0} * capacitance_{middle} / $current_{trim} / {PERIOD}) * {PERIOD}
let time = reset_{index} + {41 * PERIOD}
print release_{index} reset_{index}
"""
    low, reference = [("0", 0)], [("0", vdd)]
    trims = [[("0", 0)] for _ in range(BITS)]
    for index in range(len(TRIMS)):
        reference += edge_points(f"release_{index}", vdd, 0)
        low += edge_points(f"reset_{index}", 0, vdd) + edge_points(f"reset_{index} + {8 * PERIOD}", vdd, 0)
        reference += edge_points(f"reset_{index} + {9 * PERIOD}", 0, vdd)
        if index + 1 < len(TRIMS):
            for bit, (before, after) in enumerate(zip(trim_bits(TRIMS[index]), trim_bits(TRIMS[index + 1]))):
                if before != after:
                    trims[bit] += edge_points(f"reset_{index} + {2 * PERIOD}", before * vdd, after * vdd)
    points = 0

    def vector(pairs):
        nonlocal points
        text = []
        for time, level in pairs:
            if time == "0":
                text.append(f"0 {level}")
                continue
            deck_lines.append(f"let point_{points} = {time}\nset point_{points} = \"$&point_{points}\"")
            text.append(f"$point_{points} {level}")
            points += 1
        return "[ " + " ".join(text) + " ]"

    deck_lines = []
    alters = [f"alter @vrst_low_source[pwl] = {vector(low)}", f"alter @vrst_ref_source[pwl] = {vector(reference)}"]
    alters += [f"alter @vtrim{bit}_source[pwl] = {vector(trims[bit])}" for bit in range(BITS)]
    deck += "\n".join(deck_lines) + "\n"
    deck += "".join(f"set release_{index} = \"$&release_{index}\"\n" for index in range(len(TRIMS)))
    deck += "set stop = \"$&time\"\n" + "\n".join(alters) + "\n"

    deck += f"""
* TRANSIENT
alter rprobe = 1e12
save v(ramp)
tran 1n $stop 0 {PERIOD}
"""
    for index in range(len(TRIMS)):
        for name, level in (("a", 0.1), ("b", 0.1), ("c", 0.22), ("d", 0.5), ("e", 0.6), ("f", 0.63)):
            deck += f"meas tran ramp{index}_{name} when v(ramp)={level} rise=1 td=$release_{index}\n"
    deck += ".endc\n.end\n"

    output = run_deck("ramp", deck)
    names = [f"current_{trim}" for trim in TRIMS] + [f"capacitance_{index}" for index in range(len(LEVELS))] + \
        [f"release_{index}" for index in range(len(TRIMS))] + [f"reset_{index}" for index in range(len(TRIMS))] + \
        [f"ramp{index}_{name}" for index in range(len(TRIMS)) for name in "abcdef"]
    found = values(output, names, "ramp")
    slopes, starts = {}, {}
    for index, trim in enumerate(TRIMS):
        release, reset = found[f"release_{index}"], found[f"reset_{index}"]
        times = {name: found[f"ramp{index}_{name}"] for name in "abcdef"}
        if not release < times["a"] < times["c"] < times["d"] < times["f"] < reset:
            raise CharacterisationError(f"ramp {index} crossed its levels outside its run: see ramp.log")
        slopes[trim] = 0.5 / (times["e"] - times["b"])
        starts[trim] = 0.1 - slopes[trim] * (times["b"] - release)
    times = {name: found[f"ramp0_{name}"] for name in "abcdef"}
    curvature = (0.13 / (times["f"] - times["d"])) / (0.12 / (times["c"] - times["a"])) - 1
    curvature /= 0.565 - 0.16
    return {"currents": {trim: found[f"current_{trim}"] for trim in TRIMS},
            "capacitance": {level: found[f"capacitance_{index}"] for index, level in enumerate(LEVELS)},
            "slopes": slopes, "starts": starts, "curvature": curvature}


# ARRAY
def array_block(vdd, holds):
    """The drawn array in one run, since setting up its netlist costs about a minute.

    With the cells tracking: the pin against the 50 ohm source (R_TERM follows its corner) and each cell's
    tracking gain; at each level, the ramp-side load with every input 0.1 V above the ramp, so that no
    comparator has fired, the static trips from a DC sweep of the ramp 3 mV below the level to 1.5 mV above,
    and the far cell's pole. Then at each level one transient: the cells sample the level in turn with the ramp
    at VRAMP0, as in the converter, the pin steps up by 0.1 V for 2.5 ns and back, the ramp moves in 5 ns to
    30 mV below the level and sweeps 100 mV at the bench slope. The held level is read before the step, during
    it, and again 10 ns into the sweep, which gives the share of the pin's step and of the ramp's travel that
    reach the held node. Then the cells sample a 250 MHz sine, for the aperture, and each cell's pole is taken
    with the cells before it holding.
    """
    half = vdd / 2
    gates = array_nodes("gate_n")
    first_fall = 1e-9
    held_at = first_fall + CELLS * TAP_STEP + 2e-9
    ramp_moves = held_at + 3.5e-9
    sweep_start = ramp_moves + 5e-9
    coupled_at = sweep_start + 10e-9
    window_low, window_high = 0.03, 0.07
    stop = sweep_start + (window_low + window_high) / BENCH_SLOPE
    step_up, fed_at, step_down = held_at + 0.5e-9, held_at + 2.5e-9, held_at + 3e-9
    step_points = " ".join(f"{time:.4e} {level}" for time, level in (
        (0, 0), (step_up, 0), (step_up + 100e-12, FEED_STEP), (step_down, FEED_STEP), (step_down + 100e-12, 0)))
    taps = "\n".join(
        f"vtap{k} tap{k}_source 0 dc {vdd} pwl(0 {vdd} {first_fall + k * TAP_STEP:.4e} {vdd} "
        f"{first_fall + k * TAP_STEP + 200e-12:.4e} 0)\nrtap{k} tap{k}_source tap{k} 500" for k in range(CELLS))
    deck = header("array: tracking, ramp-side load, static trips, pole, and each level sampled and converted") + \
        bias_lines(vdd) + f"""
vsource source_dc 0 dc 0.2 ac 0
vstep source_step source_dc dc 0 pwl(0 0 1 0)
vsine source source_step dc 0 sin(0 0 {SINE_FREQUENCY:.6g} 0 0 0)
rsource source vin 50
vcal_pin vcal_open 0 {VCAL}
rcal_pin vcal_open vcal {PIN_OHM}
{taps}
vprobe ramp 0 dc {VRAMP0} ac 1 pwl(0 {VRAMP0} 1 {VRAMP0})
xreference vdd 0 vcal ref_on ref_low bus reference
xarray vdd 0 vin bus ramp cal icomp {" ".join(f"tap{k}" for k in range(CELLS))}
+ {" ".join(f"comp{k}" for k in range(CELLS))} array

* LOGIC BUFFERS
* As in the channel, with 20 fF of wire; the calibration gates have their four-times buffer.
vcal_logic cal_d 0 dc 0 pwl(0 0 1 0)
vref_on_logic ref_on_d 0 dc 0 pwl(0 0 1 0)
vref_low_logic ref_low_d 0 dc 0 pwl(0 0 1 0)
xbuffer_cal cal_d 0 0 vdd vdd cal sky130_fd_sc_hd__buf_4
xbuffer_on ref_on_d 0 0 vdd vdd ref_on sky130_fd_sc_hd__buf_2
xbuffer_low ref_low_d 0 0 vdd vdd ref_low sky130_fd_sc_hd__buf_2
ccal_wire cal 0 20f
con_wire ref_on 0 20f
clow_wire ref_low 0 20f

* The charge that each switch leaves on Cs is resolved only with a tight tolerance and Gear's integration: with
* trapezoidal steps the held levels scattered by 0.4 mV from cell to cell at tt, with reltol=1e-3 by 9 mV.
.options klu method=gear reltol=1e-4
.control
set num_threads=1

* PIN AND TRACKING GAIN
"""
    for name, level in (("low", 0.2), ("high", 1.3)):
        deck += f"alter vsource dc = {level}\nop\nlet pin_{name} = v(vin)\nprint pin_{name}\n"
        deck += "".join(f"let hold_{name}_{k} = v({node})\nprint hold_{name}_{k}\n" for k, node in enumerate(holds))
        if name == "low":
            # carried as text into the next operating point's plot
            deck += "set pin_low = \"$&pin_low\"\n"
    deck += "let pin_gain = (v(vin) - $pin_low) / 1.1\nlet pin_offset = $pin_low - 0.2 * pin_gain\n"
    deck += f"let sine_source = {APERTURE_AMPLITUDE} / pin_gain\nset sine_source = \"$&sine_source\"\n"
    for index, level in enumerate(LEVELS):
        for name, pin in ((f"source_{index}", level), (f"source_up_{index}", level + 0.1)):
            deck += f"let {name} = ({pin} - pin_offset) / pin_gain\nset {name} = \"$&{name}\"\n"

    for index, level in enumerate(LEVELS):
        deck += f"""
* LEVEL {level} V, TRACKING
alter vsource dc = $source_up_{index}
alter vprobe dc = {level}
ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}
let load_{index} = -imag(i(vprobe)) / (2 * pi * {CAPACITANCE_FREQUENCY})
print load_{index}
alter vsource dc = $source_{index}
op
let pin_{index} = v(vin)
print pin_{index}
{chr(10).join(f"let tracked_{index}_{k} = v({node})" for k, node in enumerate(holds))}
{chr(10).join(f"print tracked_{index}_{k}" for k in range(CELLS))}
dc vprobe {level - STATIC_BELOW:.4f} {level + STATIC_ABOVE:.4f} 0.5m
{chr(10).join(f"meas dc static_{index}_{k} when v(comp{k})={half} rise=1" for k in range(CELLS))}
alter vprobe dc = {VRAMP0}
alter @vprobe[acmag] = 0
alter @vsource[acmag] = 1
ac dec 10 1meg 10g
let far_db = db(v({holds[-1]}))
let far_limit = far_db[0] - 3
meas ac pole_{index} when far_db=far_limit fall=1
meas ac phase_{index} find vp({holds[-1]}) at={SINE_FREQUENCY}
alter @vprobe[acmag] = 1
alter @vsource[acmag] = 0
"""
    for index, level in enumerate(LEVELS):
        start = max(VRAMP0, level - window_low)
        deck += f"""
* LEVEL {level} V, SAMPLED AND CONVERTED
alter vsource dc = $source_{index}
alter @vprobe[pwl] = [ 0 {VRAMP0} {ramp_moves:.4e} {VRAMP0} {sweep_start:.4e} {start:.4f} {stop:.4e} {level + window_high:.4f} ]
alter @vstep[pwl] = [ {step_points} ]
save v(ramp) v(vin) {" ".join(f"v({node})" for node in holds)} {" ".join(f"v(comp{k})" for k in range(CELLS))}
tran 0.2n {stop:.6e} 0 2n
meas tran sampled_pin_{index} find v(vin) at={first_fall / 2:.4e}
meas tran coupled_ramp_{index} find v(ramp) at={coupled_at:.4e}
meas tran held_pin_{index} find v(vin) at={held_at:.4e}
meas tran fed_pin_{index} find v(vin) at={fed_at:.4e}
{chr(10).join(f"meas tran held_{index}_{k} find v({node}) at={held_at:.4e}" for k, node in enumerate(holds))}
{chr(10).join(f"meas tran fed_{index}_{k} find v({node}) at={fed_at:.4e}" for k, node in enumerate(holds))}
{chr(10).join(f"meas tran coupled_{index}_{k} find v({node}) at={coupled_at:.4e}" for k, node in enumerate(holds))}
{chr(10).join(f"meas tran trip_{index}_{k} find v(ramp) when v(comp{k})={half} rise=1 td={sweep_start:.4e}" for k in range(CELLS))}
"""
    # APERTURE
    # A 250 MHz sine of the channel's amplitude about the middle level, sampled by the cells in turn with the ramp
    # at VRAMP0: each cell's held level against its switch gate's fall gives the instant at which the switch opens.
    # The sine goes on after each cell holds, so its held level is read with the pin's later travel.
    middle = LEVELS.index(MIDDLE)
    sine_end = first_fall + CELLS * TAP_STEP + 1e-9
    deck += f"""
* APERTURE
alter vsource dc = $source_{middle}
alter @vprobe[pwl] = [ 0 {VRAMP0} 1 {VRAMP0} ]
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vsine[sin] = [ 0 $sine_source {SINE_FREQUENCY:.6g} 0 0 0 ]
save v(vin) {" ".join(f"v({node})" for node in holds + gates)}
tran 0.02n {sine_end:.6e} 0 {APERTURE_MAX_STEP:.4e}
meas tran sine_pin_end find v(vin) at={sine_end:.4e}
{chr(10).join(f"meas tran gate_fall_{k} when v({node})={half} fall=1" for k, node in enumerate(gates))}
{chr(10).join(f"meas tran sine_pin_{k} find v(vin) when v({node})={half} fall=1" for k, node in enumerate(gates))}
{chr(10).join(f"meas tran sine_held_{k} find v({node}) at={sine_end:.4e}" for k, node in enumerate(holds))}
alter @vsine[sin] = [ 0 0 {SINE_FREQUENCY:.6g} 0 0 0 ]
"""

    # POLE OF EACH CELL
    # At 250 MHz the lag fell from 89 ps at cell 0 to 26 ps at cell 15, since the cells before a cell hold and
    # leave the line when it samples. Each cell's pole is taken from its phase with the taps before it low.
    deck += f"""
* POLE OF EACH CELL
alter vsource dc = $source_{middle}
alter vprobe dc = {VRAMP0}
alter @vprobe[pwl] = [ 0 {VRAMP0} 1 {VRAMP0} ]
alter @vprobe[acmag] = 0
alter @vsource[acmag] = 1
"""
    for k, node in enumerate(holds):
        if k:
            deck += f"alter vtap{k - 1} dc = 0\nalter @vtap{k - 1}[pwl] = [ 0 0 1 0 ]\n"
        deck += f"ac lin 1 {SINE_FREQUENCY} {SINE_FREQUENCY}\nlet cell_phase_{k} = vp({node})\nprint cell_phase_{k}\n"
    deck += "alter @vprobe[acmag] = 1\nalter @vsource[acmag] = 0\n"

    # REFERENCE
    # Settled quarter level with the divider on and the cells on the bus through closed gates. Then the level
    # switches from VCAL to VCAL/4 with the cells on the bus, and the bus is read 32 cycles later, the least
    # time that the search leaves it.
    switch = 10e-9
    read = switch + 32 * PERIOD
    deck += "\n* REFERENCE\n" + "".join(f"alter vtap{k} dc = 0\nalter @vtap{k}[pwl] = [ 0 0 1 0 ]\n" for k in range(CELLS))
    deck += f"""alter vref_on_logic dc = {vdd}
alter vref_low_logic dc = {vdd}
alter vcal_logic dc = {vdd}
save v(bus)
op
let quarter = v(bus)
print quarter
alter @vref_on_logic[pwl] = [ 0 {vdd} 1 {vdd} ]
alter @vref_low_logic[pwl] = [ 0 0 {switch:.4e} 0 {switch + 100e-12:.4e} {vdd} ]
alter @vcal_logic[pwl] = [ 0 {vdd} 1 {vdd} ]
tran 0.5n {read + 1e-9:.4e}
meas tran quarter_read find v(bus) at={read:.4e}
"""

    # CALIBRATION PATH
    # The cells sample VCAL and then VCAL/4 through the calibration gates, which all open at once as at the end of
    # the sequencer's settling, with the ramp at VRAMP0. Each level stands for 64 cycles with the gates closed, and
    # the held levels are read once the gates have opened.
    full_open = 20e-9
    quarter_set = full_open + 20e-9
    quarter_open = quarter_set + 64 * PERIOD
    read_after = 10e-9
    gates = " ".join(f"{time:.4e} {level}" for time, level in (
        (0, vdd), (full_open, vdd), (full_open + 100e-12, 0), (quarter_set, 0), (quarter_set + 100e-12, vdd),
        (quarter_open, vdd), (quarter_open + 100e-12, 0)))
    deck += f"""
* CALIBRATION PATH
alter @vref_low_logic[pwl] = [ 0 0 {quarter_set:.4e} 0 {quarter_set + 100e-12:.4e} {vdd} ]
alter @vcal_logic[pwl] = [ {gates} ]
save {" ".join(f"v({node})" for node in holds)}
tran 0.2n {quarter_open + read_after + 2e-9:.4e} 0 {2e-9:.4e}
{chr(10).join(f"meas tran gated_full_{k} find v({node}) at={full_open + read_after:.4e}" for k, node in enumerate(holds))}
{chr(10).join(f"meas tran gated_quarter_{k} find v({node}) at={quarter_open + read_after:.4e}" for k, node in enumerate(holds))}
"""
    deck += ".endc\n.end\n"
    output = run_deck("array", deck)

    names = ["pin_low", "pin_high"] + [f"hold_{name}_{k}" for name in ("low", "high") for k in range(CELLS)]
    for index in range(len(LEVELS)):
        names += [f"load_{index}", f"pin_{index}", f"pole_{index}", f"phase_{index}", f"sampled_pin_{index}",
                  f"coupled_ramp_{index}"]
        names += [f"{kind}_{index}_{k}" for kind in ("tracked", "static", "held", "coupled", "trip")
                  for k in range(CELLS)]
    names += ["quarter", "quarter_read"] + [f"cell_phase_{k}" for k in range(CELLS)]
    names += [f"gated_{level}_{k}" for level in ("full", "quarter") for k in range(CELLS)]
    names += [f"{kind}_{k}" for kind in ("gate_fall", "sine_held", "sine_pin") for k in range(CELLS)]
    names += ["sine_pin_end"] + [f"{kind}_{index}" for kind in ("held_pin", "fed_pin") for index in range(len(LEVELS))]
    names += [f"fed_{index}_{k}" for index in range(len(LEVELS)) for k in range(CELLS)]
    found = values(output, names, "array")

    def cells(kind, index):
        return np.array([found[f"{kind}_{index}_{k}"] for k in range(CELLS)])

    tracking_gain = np.array([(found[f"hold_high_{k}"] - found[f"hold_low_{k}"]) for k in range(CELLS)]) / \
        (found["pin_high"] - found["pin_low"])
    pin_gain = (found["pin_high"] - found["pin_low"]) / 1.1
    results = {"tracking_gain": tracking_gain, "division": (pin_gain, found["pin_low"] - 0.2 * pin_gain),
               "reference_ratio": found["quarter"] / VCAL, "reference_error": found["quarter_read"] - found["quarter"],
               "cell_poles": SINE_FREQUENCY / np.tan(-np.array([found[f"cell_phase_{k}"] for k in range(CELLS)])),
               "gate_falls": np.array([found[f"gate_fall_{k}"] for k in range(CELLS)]),
               "sine_held": np.array([found[f"sine_held_{k}"] for k in range(CELLS)]),
               "sine_pin": np.array([found[f"sine_pin_{k}"] for k in range(CELLS)]),
               "sine_pin_end": found["sine_pin_end"],
               "gated": {name: np.array([found[f"gated_{name}_{k}"] for k in range(CELLS)]) for name in ("full", "quarter")}}
    if np.any(~np.isfinite(results["cell_poles"])) or np.any(results["cell_poles"] <= 0):
        raise CharacterisationError("a cell's phase at 250 MHz gave no pole: see array.log")
    for index, level in enumerate(LEVELS):
        trips = cells("trip", index)
        if np.any(trips < found[f"coupled_ramp_{index}"]):
            raise CharacterisationError(f"a comparator fired before the {level} V sweep was 10 ns in: see array.log")
        results[level] = {
            "load": found[f"load_{index}"],
            "pin": found[f"sampled_pin_{index}"],
            "pole": found[f"pole_{index}"],
            "phase": found[f"phase_{index}"],
            "tracked": cells("tracked", index),
            "static": cells("static", index),
            "held": cells("held", index),
            "coupled": cells("coupled", index),
            "coupled_ramp": found[f"coupled_ramp_{index}"],
            "fed": cells("fed", index),
            "fed_pin": found[f"fed_pin_{index}"] - found[f"held_pin_{index}"],
            "trip": trips,
        }
    return results


# COMPARATOR LOAD
def comparator_load(vdd):
    """Ramp-side capacitance of one comparator of the kit's devices, fired against unfired, at each level."""
    deck = header("comparator ramp-side load, fired and unfired") + f"""
.include {ROOT / 'circuits' / 'comparator.spice'}
vdd vdd 0 {vdd}
iicomp icomp 0 4u
xreference icomp icomp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
vsig sig 0 {MIDDLE}
vprobe ramp 0 dc {MIDDLE} ac 1
xcomparator vdd 0 sig ramp icomp out comparator
cout out 0 5f
.options klu
.control
set num_threads=1
"""
    for index, level in enumerate(LEVELS):
        for state, sig in (("unfired", level + 0.1), ("fired", level - 0.1)):
            deck += f"""alter vsig dc = {sig:.4f}
alter vprobe dc = {level}
op
let out_{state}_{index} = v(out)
print out_{state}_{index}
ac lin 1 {CAPACITANCE_FREQUENCY} {CAPACITANCE_FREQUENCY}
let {state}_{index} = -imag(i(vprobe)) / (2 * pi * {CAPACITANCE_FREQUENCY})
print {state}_{index}
"""
    deck += ".endc\n.end\n"
    output = run_deck("comparator_load", deck)
    changes = {}
    for index, level in enumerate(LEVELS):
        names = [f"unfired_{index}", f"fired_{index}", f"out_unfired_{index}", f"out_fired_{index}"]
        found = values(output, names, "comparator_load")
        if not found[f"out_unfired_{index}"] < vdd / 2 < found[f"out_fired_{index}"]:
            raise CharacterisationError(f"the comparator did not change state at {level} V: see comparator_load.log")
        changes[level] = found[f"fired_{index}"] - found[f"unfired_{index}"]
    return changes


# APERTURE
def held_on_sine(times, gains, pedestals, pedestal_slope, pedestal_curvature, poles, level, amplitude,
                 frequency=SINE_FREQUENCY):
    """Each cell's held level in the model, for a pin at level + amplitude sin(2 pi f t) held at the given times.

    Each cell follows the pin through its own pole in steady state, and the pedestal is that of the sampler.
    """
    omega = 2 * math.pi * frequency
    lag = np.arctan(frequency / np.asarray(poles))
    pin = level + amplitude * np.cos(lag) * np.sin(omega * np.asarray(times) - lag)
    distance = pin - MIDDLE
    return np.asarray(gains) * pin + pedestals + pedestal_slope * distance + pedestal_curvature * distance ** 2


def sampler_aperture(gate_falls, held, gains, pedestals, pedestal_slope, pedestal_curvature, poles, level, amplitude,
                     frequency=SINE_FREQUENCY):
    """Time from each switch gate's half-supply crossing to the instant at which the model's sampler must hold to
    give the held levels of a sine, one time for every cell by least squares, with each cell's residual.

    A cell near a peak of the sine carries little weight, since its level hardly moves with the instant.
    """
    arrays = [np.asarray(item, dtype=float) for item in (gate_falls, held, gains, pedestals, poles)]
    if any(item.shape != (CELLS,) for item in arrays) or not all(np.all(np.isfinite(item)) for item in arrays):
        raise CharacterisationError("the aperture needs a finite gate fall, held level, gain, pedestal and pole "
                                    f"for each of {CELLS} cells")
    gate_falls, held, gains, pedestals, poles = arrays
    if np.any(poles <= 0) or not amplitude > 0 or not frequency > 0:
        raise CharacterisationError("the aperture needs positive poles, amplitude and frequency")

    def model(aperture):
        return held_on_sine(gate_falls + aperture, gains, pedestals, pedestal_slope, pedestal_curvature, poles,
                            level, amplitude, frequency)

    aperture, nudge = 0.0, 1e-13
    for _ in range(20):
        rate = (model(aperture + nudge) - model(aperture - nudge)) / (2 * nudge)
        weight = np.sum(rate ** 2)
        if weight < CELLS * (0.1 * amplitude * 2 * math.pi * frequency) ** 2:
            raise CharacterisationError("the cells sampled the sine too near its peaks to give an aperture")
        correction = float(np.sum(rate * (held - model(aperture))) / weight)
        aperture += correction
        if abs(aperture) > 0.25 / frequency:
            raise CharacterisationError(f"the aperture left a quarter period ({aperture * 1e12:.0f} ps): the held "
                                        "levels do not follow the sine")
        if abs(correction) < 1e-16:
            break
    residual = held - model(aperture)
    if np.sqrt(np.mean(residual ** 2)) > APERTURE_RESIDUAL * amplitude:
        worst = np.max(np.abs(residual))
        raise CharacterisationError(f"the held levels of the sine missed the model's by {worst:.4f} V at the best "
                                    "aperture")
    return aperture, residual


def feedthrough(held, fed, pin_step):
    """Each cell's held level change over the pin's step while it holds, from its held levels before and during
    the step with the ramp still."""
    held, fed = np.asarray(held, dtype=float), np.asarray(fed, dtype=float)
    if held.shape != (CELLS,) or fed.shape != held.shape:
        raise CharacterisationError(f"the feedthrough needs {CELLS} held levels before and during the step")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(fed)) and math.isfinite(pin_step)):
        raise CharacterisationError("the feedthrough needs finite levels")
    if not abs(pin_step) > 0.01:
        raise CharacterisationError(f"the pin stepped by {pin_step:.4f} V, too little for the feedthrough")
    return (fed - held) / pin_step


# PARAMETERS
def characterise():
    """Every model parameter at the corner that signoff gives, and the figures behind them."""
    vdd = supply()
    holds = array_nodes("hold")
    units = base_units()
    array = array_block(vdd, holds)
    ramp = ramp_block(vdd, array[MIDDLE]["load"])
    load_change = comparator_load(vdd)

    # RAMP
    # The release level moves with the slope, as a fixed delay would, so it is taken at the target slope.
    capacitance = ramp["capacitance"][MIDDLE]
    slopes = ramp["slopes"]
    base = slopes[0] * capacitance
    bits = [(slopes[1 << bit] - slopes[0]) * capacitance for bit in range(BITS)]
    release_fit = np.polyfit([slopes[trim] for trim in TRIMS[1:]],
                             [ramp["starts"][trim] - VRAMP0 for trim in TRIMS[1:]], 1)
    reset_error = float(np.polyval(release_fit, BENCH_SLOPE))
    array_curvature = -(array[0.6]["load"] - array[0.1]["load"]) / (0.5 * capacitance)

    # COUPLING
    # Once a cell holds, its comparator input carries a share of the ramp's travel onto the held node, so the
    # trip comes where the ramp meets held + share * (ramp - VRAMP0). The held level and the offset are scaled
    # to the equivalent fixed threshold.
    travel = sum(array[level]["coupled_ramp"] - VRAMP0 for level in LEVELS)
    share = sum(array[level]["coupled"] - array[level]["held"] for level in LEVELS) / travel

    def equivalent(level):
        return (array[level]["held"] - share * VRAMP0) / (1 - share)

    # COMPARATOR
    offsets = {level: (array[level]["static"] - array[level]["tracked"]) / (1 - share) for level in LEVELS}
    delays = {level: (array[level]["trip"] - equivalent(level) - offsets[level]) / BENCH_SLOPE for level in LEVELS}

    # The model takes offset and delay at held levels of 0.1, 0.35 and 0.6 V, through a quadratic.
    held_levels = [float(np.mean(equivalent(level))) for level in LEVELS]

    def at_held_levels(quantity):
        fit = np.polyfit(held_levels, [float(np.mean(quantity[level])) for level in LEVELS], 2)
        return {level: float(np.polyval(fit, level)) for level in LEVELS}

    # SAMPLER
    # A quadratic through the three levels, with one slope and one curvature for every cell; each cell keeps
    # its own gain and pedestal, and its own comparator offset at the middle level joins its pedestal.
    gain = array["tracking_gain"] / (1 - share)
    pins = np.array([array[level]["pin"] for level in LEVELS])
    distance = pins - MIDDLE
    pedestals = np.array([equivalent(level) for level in LEVELS]) - gain[None, :] * pins[:, None]
    quadratic = np.polyfit(distance, pedestals, 2)
    pedestal_curvature, pedestal_slope = float(np.mean(quadratic[0])), float(np.mean(quadratic[1]))
    shape = pedestal_curvature * distance ** 2 + pedestal_slope * distance
    cell_pedestals = np.mean(pedestals - shape[:, None], axis=0)

    # FEEDTHROUGH
    # The pin's travel after a cell holds reaches its held node through the open switch and the wiring.
    fed = np.mean([feedthrough(array[level]["held"], array[level]["fed"], array[level]["fed_pin"])
                   for level in LEVELS], axis=0)

    # APERTURE
    # The sine's held levels are taken back to each cell's instant through the feedthrough, and to the equivalent
    # threshold like the static ones, before the comparator offsets join the pedestals.
    sine_held = array["sine_held"] - fed * (array["sine_pin_end"] - array["sine_pin"])
    sine_held = (sine_held - share * VRAMP0) / (1 - share)
    aperture, aperture_residual = sampler_aperture(
        array["gate_falls"], sine_held, gain, cell_pedestals, pedestal_slope, pedestal_curvature, array["cell_poles"],
        MIDDLE, APERTURE_AMPLITUDE)

    cell_pedestals += offsets[MIDDLE] - np.mean(offsets[MIDDLE])
    bow = pedestal_curvature * np.max(np.abs(distance)) ** 2

    # CALIBRATION PATH
    # All 16 gates open at once onto the bus, so the cells hold it with a gain and pedestal of their own. Both are
    # taken against the bus levels that the model's reference gives, so what lies between them and the held levels
    # on transistors, the VCAL pin's drop included, stays in them.
    model_bus = {"full": VCAL, "quarter": array["reference_ratio"] * VCAL + array["reference_error"]}
    gated = {name: (array["gated"][name] - share * VRAMP0) / (1 - share) for name in model_bus}
    calibration_gain = (gated["full"] - gated["quarter"]) / (model_bus["full"] - model_bus["quarter"])
    calibration_pedestal = gated["full"] - calibration_gain * model_bus["full"] + offsets[MIDDLE] - \
        np.mean(offsets[MIDDLE])

    def line_held(level):
        return gain * level + pedestal_slope * (level - MIDDLE) + pedestal_curvature * (level - MIDDLE) ** 2

    line_span = line_held(model_bus["full"]) - line_held(model_bus["quarter"])
    calibration_span = calibration_gain * (model_bus["full"] - model_bus["quarter"])

    parameters = {
        "clock_period": PERIOD,
        "vcal": VCAL,
        "vramp0": VRAMP0,
        "tap_step": TAP_STEP,
        "first_tap_delay": FIRST_TAP_DELAY,
        "units": units,
        "ramp_capacitance": capacitance,
        "unit_current": base / units,
        "bit_current": bits,
        "reset_error": reset_error,
        "curvature": (ramp["curvature"] + array_curvature) * BENCH_SLOPE * 256 * PERIOD,
        "sampler_gain": list(gain),
        "sampler_pedestal": list(cell_pedestals),
        "pedestal_slope": pedestal_slope,
        "pedestal_curvature": pedestal_curvature,
        "sampler_pole": [float(pole) for pole in array["cell_poles"]],
        "sampler_aperture": aperture,
        "sampler_feedthrough": [float(item) for item in fed / (1 - share)],
        "calibration_gain": [float(item) for item in calibration_gain],
        "calibration_pedestal": [float(item) for item in calibration_pedestal],
        "comparator_offset": at_held_levels(offsets),
        "comparator_delay": at_held_levels(delays),
        "ramp_load": float(np.mean(list(load_change.values()))),
        "reference_ratio": array["reference_ratio"],
        "reference_error": array["reference_error"],
    }
    figures = {
        "pin_gain": array["division"][0],
        "pin_offset": array["division"][1],
        "slope_trim0_pct": 100 * slopes[0] / BENCH_SLOPE,
        "slope_trim31_pct": 100 * (slopes[0] + sum(slopes[1 << bit] - slopes[0] for bit in range(BITS))) / BENCH_SLOPE,
        "held_slope_error_pct": 100 * (ramp["currents"][0] / capacitance / slopes[0] - 1),
        "array_load_pf": array[MIDDLE]["load"] * 1e12,
        "release_delay_ns": -1e9 * release_fit[0],
        "hold_coupling_pct": 100 * float(np.mean(share)),
        "pedestal_bow_mv": 1e3 * bow,
        "mean_pedestal_mv": 1e3 * float(np.mean(cell_pedestals)),
        "pedestal_pattern_mv": 1e3 * float(np.ptp(cell_pedestals)),
        "delay_spread_ns": 1e9 * max(float(np.ptp(delays[level])) for level in LEVELS),
        "pole_0p1_mhz": array[0.1]["pole"] / 1e6,
        "pole_0p6_mhz": array[0.6]["pole"] / 1e6,
        "pole_from_phase_mhz": SINE_FREQUENCY / math.tan(-array[MIDDLE]["phase"]) / 1e6,
        "pole_cell0_mhz": array["cell_poles"][0] / 1e6,
        "pole_cell15_mhz": array["cell_poles"][-1] / 1e6,
        "aperture_ps": 1e12 * aperture,
        "aperture_residual_mv": 1e3 * float(np.sqrt(np.mean(aperture_residual ** 2))),
        "feedthrough_pct": 100 * float(np.mean(fed)),
        "feedthrough_spread_pct": 100 * float(np.ptp(fed)),
        "calibration_against_line_pct": 100 * (float(np.mean(calibration_span) / np.mean(line_span)) - 1),
        "calibration_held_quarter_min_v": float(np.min(array["gated"]["quarter"])),
        "ramp_load_0p1_ff": load_change[0.1] * 1e15,
        "ramp_load_0p6_ff": load_change[0.6] * 1e15,
    }
    return parameters, figures


def parameter_lines(parameters):
    """The parameter file's lines, one `name value` each, named by the table."""
    lines = []
    for key, value in parameters.items():
        name = PARAMETER_NAMES[key]
        if name is None:
            continue
        if isinstance(value, dict):
            lines += [f"{name.format(level=LEVEL_NAMES[level])} {item:.9g}" for level, item in value.items()]
        elif isinstance(value, list):
            field = "bit" if "{bit}" in name else "cell"
            lines += [f"{name.format(**{field: index})} {item:.9g}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} {value:.9g}")
    return lines


def write_parameters(parameters, path, changes=None):
    """Writes the parameter file; changes, by model name, replace single values (such as the measured tap step)."""
    lines = parameter_lines(parameters)
    if changes:
        unknown = set(changes) - {line.split()[0] for line in lines}
        if unknown:
            raise CharacterisationError(f"no such parameters: {sorted(unknown)}")
        lines = [f"{line.split()[0]} {changes[line.split()[0]]:.9g}" if line.split()[0] in changes else line
                 for line in lines]
    Path(path).write_text("# model parameters at corner " + os.environ.get("SIGNOFF_CORNER", "?") + "\n" +
                          "\n".join(lines) + "\n")


# SHARED CHARACTERISATION
# The model and agreement benches of one signoff run need the same parameters at each corner, computed once.
SHARED_POLL_S = 5
CHARACTERISED = ("bias", "ramp", "reference", "array")


def characterised_text(path):
    """The characterised subcircuits and every one that they instantiate, in a fixed order.

    The two benches list different cells, so their netlists differ by the delay line, which the
    characterisation never reads; hashing the whole netlist would keep them from sharing.
    """
    subcircuits = netlist_subcircuits(path)
    missing = [name for name in CHARACTERISED if name not in subcircuits]
    if missing:
        raise CharacterisationError(f"no subcircuit {', '.join(missing)} in $SIGNOFF_NETLIST")
    found, pending = set(), list(CHARACTERISED)
    while pending:
        name = pending.pop()
        if name in found or name not in subcircuits:
            continue
        found.add(name)
        for line in subcircuits[name][1:]:
            words = [word for word in line.split() if "=" not in word]
            if words[0].startswith("x"):
                pending.append(words[-1])
    return "\n".join(line for name in sorted(found) for line in subcircuits[name])


def shared_folder():
    return shared.shared_folder("characterisation", [
        Path(os.environ["SIGNOFF_HEADER"]).read_bytes(),
        characterised_text(os.environ["SIGNOFF_NETLIST"]).encode(),
        (ROOT / "circuits" / "comparator.spice").read_bytes()])


def shared_characterisation():
    """Parameters, figures and the CPU seconds that computed them, and whether this bench computed them."""
    def compute():
        parameters, figures = characterise()
        return parameters, figures, dict(CPU_SECONDS)

    try:
        (parameters, figures, seconds), computed = shared.computed_once(shared_folder(), compute, SHARED_POLL_S)
    except shared.SharedError as error:
        raise CharacterisationError(str(error)) from None
    return parameters, figures, seconds, computed


def bench_cpu_seconds():
    """CPU time of this bench so far, its own and that of every program it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(parameters, figures, seconds, computed):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in parameter_lines(parameters):
        print("parameter " + line)
    for name, value in seconds.items():
        print(f"cpu {name} {value:.1f} s")
    print(f"characterisation_cpu_s = {sum(seconds.values()):.1f}")
    print(f"characterisation_here = {int(computed)}")


def main():
    try:
        parameters, figures, seconds, computed = shared_characterisation()
    except CharacterisationError as error:
        sys.exit(str(error))
    write_parameters(parameters, directory() / "parameters.txt")
    report(parameters, figures, seconds, computed)


if __name__ == "__main__":
    main()
