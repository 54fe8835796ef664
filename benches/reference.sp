calibration reference: bus settling on VCAL/4 and back on VCAL
.include ../circuits/reference.spice
.include ../circuits/array.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iicomp icomp 0 4u $ bias block sink

* PINS
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 5 $ off-chip decoupling and bond wire
vin_source vin_open 0 0.7
rin_source vin_open vin 50
vramp ramp_source 0 0.05 $ ramp parked at its start level
rramp ramp_source ramp 300
cramp ramp 0 50p

* LOGIC TO ANALOG
* REF_LOW switches at 50 ns and back at 400 ns; each level then has 32 cycles (128 ns) before the
* calibration gates would open, and the rest of 350 ns gives its settled value.
von_source on_logic 0 pwl(0 0 20n 0 20.1n {vdd})
vlow_source low_logic 0 pwl(0 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0)
xbuffer_on on_logic vss vss vdd vdd ref_on sky130_fd_sc_hd__buf_2
xbuffer_low low_logic vss vss vdd vdd ref_low sky130_fd_sc_hd__buf_2
vss vss 0 0
con ref_on 0 20f $ control wires from the logic edge
clow ref_low 0 20f

* REFERENCE AND ITS LOAD
* The array's cells hold nothing (taps low) and sit on the bus through closed calibration gates.
xreference vdd 0 vcal ref_on ref_low bus reference
vtap_low tap_low 0 0
vcal_high cal 0 {vdd}
xarray vdd 0 vin bus ramp cal icomp
+ tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low
+ tap_low tap_low tap_low tap_low tap_low tap_low tap_low tap_low
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

* The operating point needs gmin stepping, so the direct attempt is skipped.
.options klu noopiter
.control
set num_threads=1
save bus vcal i(vvcal)
tran 5n 750n

* SETTLING
* One LSB is 2.2 mV of the calibrated ramp.
meas tran quarter_settle find v(bus) at=178n
meas tran quarter_final find v(bus) at=390n
meas tran full_settle find v(bus) at=528n
meas tran full_final find v(bus) at=740n
meas tran vcal_final find v(vcal) at=390n
meas tran vcal_current avg i(vvcal) from=300n to=390n
let quarter_error = abs(quarter_settle - quarter_final)
let full_error = abs(full_settle - full_final)
let larger = (quarter_error + full_error + abs(quarter_error - full_error)) / 2
let bus_error_lsb = larger / 2.2e-3
let reference_ratio = quarter_final / vcal_final
let vcal_current_ua = -1e6 * vcal_current
print bus_error_lsb
print reference_ratio
print vcal_current_ua
.endc
.end
