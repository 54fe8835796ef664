array bandwidth, aperture and DC gain from a 50 ohm source
.include ../circuits/comparator.spice
.include ../circuits/sample_cell.spice
.include ../circuits/array.spice

.param tcenter=2n ramp_start=0.35 ramp_end=0.35 step_end=0.35 slope_window=250p
.param tap_fall=1.5n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iicomp icomp 0 4u $ bias block sink

* INPUT FROM A 50 OHM SOURCE
* The open-circuit voltage is twice the pin voltage. In the transient the source ramps
* from ramp_start to ramp_end across tcenter, then steps to step_end.
vsource source 0 dc {2*ramp_start} ac 1 pwl(0 {2*ramp_start} {tcenter-slope_window} {2*ramp_start} {tcenter+slope_window} {2*ramp_end} {tcenter+slope_window+50p} {2*step_end} 20n {2*step_end})
rsource source vin 50

* REFERENCE AND RAMP
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 100
vramp ramp_source 0 0.07 $ ramp parked at its start level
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

.control
set num_threads=1
save vin xarray.xcell0.hold xarray.xcell15.hold xarray.xcell15.gate_n

* DC GAIN, TRACKING
dc vsource 0.2 1.2 1.0
let near_dc_gain=(v(xarray.xcell0.hold)[1]-v(xarray.xcell0.hold)[0])/(v(vin)[1]-v(vin)[0])
let far_dc_gain=(v(xarray.xcell15.hold)[1]-v(xarray.xcell15.hold)[0])/(v(vin)[1]-v(vin)[0])
print near_dc_gain far_dc_gain

* FAR-CELL BANDWIDTH
* Gain against half the open-circuit source voltage, -3 dB below its value at 1 MHz.
ac dec 40 1meg 30g
let far_db=db(v(xarray.xcell15.hold)/0.5)
let far_limit=far_db[0]-3
meas ac far_cell_hz when far_db=$&far_limit fall=1
let far_cell_mhz=far_cell_hz/1e6
print far_cell_mhz

* APERTURE
* Per level: a flat run finds the gate edge of cell 15. The held value of a 0.4 V/ns ramp
* through the level, against a flat input that steps to the same end value after the
* window, then gives the sampling instant.
set instants = ( )
foreach level 0.1 0.6
  alterparam ramp_start=$level
  alterparam ramp_end=$level
  alterparam step_end=$level
  reset
  tran 2p 2.2n
  meas tran gate_edge when v(xarray.xcell15.gate_n)=0.9 fall=1
  let center=gate_edge-20e-12
  let upper=0.1+$level
  let lower=0-0.1+$level
  set center_value="$&center"
  set upper_value="$&upper"
  set lower_value="$&lower"
  alterparam tcenter=$center_value
  alterparam step_end=$upper_value
  reset
  tran 2p 2.6n
  meas tran held_flat find v(xarray.xcell15.hold) at=2.55n
  set flat_value="$&held_flat"
  alterparam ramp_start=$lower_value
  alterparam ramp_end=$upper_value
  reset
  tran 2p 2.6n
  meas tran held_ramp find v(xarray.xcell15.hold) at=2.55n
  let instant=$center_value+(held_ramp-$flat_value)/0.4e9
  set instants = ( $instants "$&instant" )
end
let aperture_spread_ps=($instants[1]-$instants[2])*1e12
print aperture_spread_ps
.endc
.end
