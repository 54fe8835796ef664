array aperture spread from 0.1 to 0.6 V, far cell from a 50 ohm source
.include ../circuits/array.spice

.param tap_fall=0.3n slope_window=250p step_time=1.0n
.csparam slope_window={slope_window}
.csparam step_time={step_time}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iicomp icomp 0 4u $ bias block sink

* INPUT FROM A 50 OHM SOURCE
* Each transient gives the source its shape with alter: a ramp from a start to an end level across a
* centre, then a step to a third level after the sample. The operating point takes the DC value, which
* is set to the start level. alter keeps the circuit, where alterparam needs a reset that parses and
* expands the whole netlist again.
vsource source 0 dc 0.7 ac 1 pwl(0 0.7 20n 0.7)
rsource source vin 50

* REFERENCE AND RAMP
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 100
vramp ramp_source 0 0.085 $ ramp parked at its start level
rramp ramp_source ramp 300
cramp ramp 0 50p

* TAPS AND CAL
* Cells 0 to 14 track throughout; tap 15 falls with a 200 ps edge like a delay-line stage.
vtap_high tap_high 0 {vdd}
vtap15 tap15_source 0 pwl(0 {vdd} {tap_fall} {vdd} {tap_fall+200p} 0)
rtap15 tap15_source tap15 500
vcal_low cal_source 0 0
rcal cal_source cal 500
xarray vdd 0 vin vcal ramp cal icomp
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap15
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

* Every operating point here needs gmin stepping, so the direct attempt is skipped.
.option noinit noopiter
.options klu

.control
set num_threads=1
save vin xarray.xcell15.hold xarray.xcell15.gate_n

* PIN AGAINST SOURCE
* R_TERM follows the resistor's corner, so every pin level is set through the measured division. Values
* that later analyses use are kept in the const plot, which every plot sees.
dc vsource 0.2 1.2 1.0
let division=v(vin)[1]-v(vin)[0]
let pin_at_zero=v(vin)[0]-0.2*division
set division_value="$&division"
set pin_at_zero_value="$&pin_at_zero"
setplot const
let pin_gain=$division_value
let pin_offset=$pin_at_zero_value

* APERTURE
* Per level at the pin, a flat input that steps to level + 0.1 V after the sample gives the held
* reference and the gate edge of cell 15. A 0.4 V/ns ramp from level - 0.1 V to level + 0.1 V centred
* on that edge then gives the sampling instant from the difference of the two held values.
set instants = ( )
let step_end=step_time+50e-12
set step_time_value="$&step_time"
set step_end_value="$&step_end"
foreach level 100 600
  let flat=($level/1000-pin_offset)/pin_gain
  let lower=($level/1000-0.1-pin_offset)/pin_gain
  let upper=($level/1000+0.1-pin_offset)/pin_gain
  set flat_source="$&flat"
  set lower_source="$&lower"
  set upper_source="$&upper"
  alter vsource dc=$flat_source
  alter @vsource[pwl]=[ 0 $flat_source $step_time_value $flat_source $step_end_value $upper_source 20e-9 $upper_source ]
  tran 2p 1.4n
  meas tran gate_edge when v(xarray.xcell15.gate_n)=0.9 fall=1
  meas tran held_flat find v(xarray.xcell15.hold) at=1.35n
  let center=gate_edge-20e-12
  let ramp_start=center-slope_window
  let ramp_end=center+slope_window
  set center_time="$&center"
  set ramp_start_time="$&ramp_start"
  set ramp_end_time="$&ramp_end"
  set flat_value="$&held_flat"
  alter vsource dc=$lower_source
  alter @vsource[pwl]=[ 0 $lower_source $ramp_start_time $lower_source $ramp_end_time $upper_source $step_time_value $upper_source $step_end_value $upper_source 20e-9 $upper_source ]
  tran 2p 1.4n
  meas tran held_ramp find v(xarray.xcell15.hold) at=1.35n
  let instant=$center_time+(held_ramp-$flat_value)/0.4e9
  set instants = ( $instants "$&instant" )
end
let aperture_spread_ps=abs($instants[1]-$instants[2])*1e12
print aperture_spread_ps
.endc
.end
