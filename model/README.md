# Channel model

The model describes each analog block of the channel by its equation, in SystemVerilog with real
numbers, and runs it around the product logic (`rtl/`) in Icarus. It converts an event in a few tens
of milliseconds, so the records that are too long for transistors (full-scale error, linearity, the
trim one step off) are taken on it. Real values cross module boundaries as 64-bit vectors through
`$realtobits` and `$bitstoreal`, because Icarus does not pass real ports reliably.

| Module | File | Equation |
|---|---|---|
| sampler | sampler.sv | the capacitor follows gain times VIN through one pole while its tap is high, and at the hold keeps the level of one aperture after the tap's fall plus a pedestal that depends on the level; it follows the calibration bus while the calibration gate is high, and holds the calibration gain times the bus plus the calibration pedestal when the gate opens; once held, it follows VIN's later travel by its feedthrough |
| ramp | ramp.sv | C dV/dt = I (1 + curvature t / 256 T), with I from N0 units and the five trim bits and C grown by each tripped comparator; reset to 0 V, then to VRAMP0 plus the reset error, and released when both switches open |
| comparator | comparator.sv | trips when the ramp passes the held level plus an offset, and raises COMP one delay later; offset and delay are quadratic in the level through their values at 0.1, 0.35 and 0.6 V |
| reference | reference.sv | VCAL on the bus, or ratio times VCAL plus the bus error while the divider is on and selected |
| channel_model | channel_model.sv | CLK, the armed latch, the delay line with 16 taps one step apart, 16 cells, the ramp and the reference around `channel_logic` |
| analog_model | analog_model.sv | the parameter file, the quadratic through the three levels, and the packing of the ramp and VIN |

The ramp is handed to the comparators as one quadratic piece at a time (start, level, slope and bend),
and each comparator solves for its own crossing, so no block steps through time. VIN is handed to the
cells as level, slope, amplitude, frequency and phase from the moment of each change, and a cell
follows it through its pole in closed form, so a sine costs one update an event.

The armed latch is a flip-flop clocked by TRIGGER and cleared while ARM is low. The delay line's input
falls one tap step before tap 0, so STOP reaches the logic `first_tap_delay_s - tap_step_s` after
TRIGGER. The comparators' ramp load (F12) is counted from the trip, and a change of COMP is never let
out ahead of an earlier one.

## Parameters

Every parameter is read at time 0 from the file given by `+parameters=PATH`, one `name value` a line
in SI units, with `#` starting a comment. A missing, unknown, repeated or garbled name stops the run
with an error, and each cell needs its own pole or the common one. `k` runs from 0 to 15 and `b` from
0 to 4.

| Name | Unit | Meaning |
|---|---|---|
| clock_period_s | s | CLK period |
| vcal_v | V | VCAL at the pin |
| vramp0_v | V | VRAMP0 at the pin |
| first_tap_delay_s | s | TRIGGER's rising edge to the sampling instant of cell 0 |
| tap_step_s | s | sampling instant of cell k + 1 after that of cell k |
| units_n0 | | N0, the ramp's fixed units |
| ramp_capacitance_f | F | ramp node before any comparator trips, the comparators' inputs included |
| ramp_unit_current_a | A | one of the N0 fixed units |
| ramp_bit_current_a_b | A | current that TRIM bit b adds (ideally 2^b units) |
| ramp_reset_error_v | V | ramp at release minus VRAMP0 |
| ramp_curvature | | slope after 256 clock periods of the ramp over the slope at release, minus 1, at a fixed load |
| sampler_gain_k | | DC gain from the pin to cell k's capacitor while tracking |
| sampler_pedestal_v_k | V | cell k's held level minus its tracked level, at 0.35 V |
| sampler_pedestal_slope | V/V | the pedestal's change per volt of input |
| sampler_pedestal_curvature | V/V^2 | the pedestal's second-order term in the input's distance from 0.35 V |
| sampler_pole_hz_k | Hz | cell k's tracking pole from the 50 ohm source, with cells 0 to k - 1 holding, from its phase at 250 MHz |
| sampler_pole_hz | Hz | the pole of every cell that has no pole of its own |
| sampler_aperture_s | s | the instant whose tracked level a cell holds, after its switch gate crosses half the supply (negative: before), from the held levels of a 250 MHz sine; 0 if not given |
| sampler_feedthrough_k | | cell k's held level change over the pin's while it holds, from a 0.1 V step of the pin; 0 if not given |
| calibration_gain_k | | cell k's held level per volt of the bus, through the calibration gates, against the bus levels that the reference model gives |
| calibration_pedestal_v_k | V | cell k's held level through the calibration gates minus calibration_gain_k times the bus |
| comparator_offset_v_at_0p1, _0p35, _0p6 | V | trip level minus held level, at held levels of 0.1, 0.35 and 0.6 V |
| comparator_delay_s_at_0p1, _0p35, _0p6 | s | the ramp's crossing of the trip level to COMP at the logic, at the same levels |
| comparator_ramp_load_f | F | ramp-side capacitance that one comparator adds when it trips |
| reference_ratio | | the divider's tap over VCAL (ideally 0.25) |
| reference_bus_error_v | V | bus at VCAL/4 minus ratio times VCAL when the gates open, at least 32 cycles after they close, which is also the switch |

A cell samples after the cells before it have left the line, so its pole is its own: at tt the lag at
250 MHz falls from 89 ps at cell 0 to 26 ps at cell 15. A file may give one `sampler_pole_hz` for every
cell instead, and a cell's own pole takes precedence over it.

The held level of cell k at a DC input v is then gain_k v + pedestal_k + slope (v - 0.35) + curvature
(v - 0.35)^2. Through the calibration gates it is calibration_gain_k b + calibration_pedestal_v_k at a bus
level b, a path of its own: all 16 gates open at once onto the bus, while each line switch opens alone. Both
are taken from the held levels of VCAL and VCAL/4 on transistors against the bus that the reference model
gives, so the VCAL pin's drop under the divider's current is part of them. On the array extracted with
capacitance only, the calibration path holds its span 0.12 to 0.56 % shorter than the line over the corners
(characterisation in the model bench, clean-clone CI run of 2026-12-22 at commit 05f89ec).

The switch opens 11 ps before its gate crosses half the supply at tt (14 ps at ss_hot, 9 ps at ff_cold),
so a cell holds the level that it tracked one aperture from its tap's fall. The tracked level comes from
the source that stood at the fall, so an input change inside the aperture is not seen. Once a cell holds,
0.93 % of the pin's later travel still reaches its held node through the open switch and the wiring
(extracted array, tt; 0.85 % at ss_hot, 1.01 % at ff_cold), and the model adds feedthrough times the
pin's change since the hold. The held level is brought up to date at each change of VIN, so a sine that
goes on while the cells hold is seen only where VIN changes; a sine event that ends on a level gives the
held levels that the ramp meets.

## Driver testbench

`benches/model_tb.sv` runs the model with the product logic: it releases reset, waits for the
start-up calibration, and converts one event for each line of the stimulus file.

| Plusarg | Default | Use |
|---|---|---|
| +parameters=PATH | | parameter file |
| +stimulus=PATH | | one event a line |
| +codes=PATH | | written: the calibration result, then one line of 16 codes an event |
| +trim_offset=N | 0 | added to the logic's TRIM in front of the ramp once calibrated, clipped to 0 to 31 (F11) |
| +span=N | 2997 | SPAN |

| Stimulus line | Event |
|---|---|
| `dc V` | VIN held at V |
| `levels v0 ... v15` | VIN at vk at cell k's sampling instant, stepping halfway between two instants |
| `sine FREQ_HZ AMPLITUDE_V OFFSET_V PHASE_RAD` | VIN = offset + amplitude sin(2 pi f (t - t_trigger) + phase) |
| `sine FREQ_HZ AMPLITUDE_V OFFSET_V PHASE_RAD END_S LEVEL_V` | the same sine, and VIN at LEVEL_V from END_S after TRIGGER |

The input is set at least five clock periods before TRIGGER, which rises 1 ns after a clock edge. The
codes file begins with `trim T`, `cal_done D` and `cal_fail F`. A calibration that ends without
CAL_DONE, a missing or garbled line and an event that is not read out within 5 us stop the run with
an error, after the calibration lines have been written. A run of 256 events takes 8 to 12 s.

```
iverilog -g2012 -o model_tb.vvp model/analog_model.sv model/sampler.sv model/ramp.sv model/comparator.sv \
  model/reference.sv model/channel_model.sv rtl/*.sv benches/model_tb.sv
vvp -n model_tb.vvp +parameters=corner.txt +stimulus=events.txt +codes=codes.txt
```
