array far-cell bandwidth and DC levels from a 50 ohm source
.include ../circuits/array.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iicomp icomp 0 4u $ bias block sink

* INPUT FROM A 50 OHM SOURCE
vsource source 0 dc 0.7 ac 1
rsource source vin 50

* REFERENCE AND RAMP
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 100
vramp ramp_source 0 0.085 $ ramp parked at its start level
rramp ramp_source ramp 300
cramp ramp 0 50p

* TAPS AND CAL
* every cell tracking
vtap_high tap_high 0 {vdd}
vcal_low cal_source 0 0
rcal cal_source cal 500
xarray vdd 0 vin vcal ramp cal icomp
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

* Every operating point here needs gmin stepping, so the direct attempt is skipped. keepopinfo
* keeps each AC run's operating point as a plot, so the far cell's DC level needs no op of its own.
.option noinit noopiter keepopinfo
.options klu

.control
set num_threads=1
save vin xarray.xcell0.hold xarray.xcell15.hold

* PIN AGAINST SOURCE
* R_TERM follows the resistor's corner, so every pin level is set through the measured division. Values
* that later analyses use are kept in the const plot, which every plot sees.
dc vsource 0.2 1.2 1.0
let near_dc_gain=(v(xarray.xcell0.hold)[1]-v(xarray.xcell0.hold)[0])/(v(vin)[1]-v(vin)[0])
let far_dc_gain=(v(xarray.xcell15.hold)[1]-v(xarray.xcell15.hold)[0])/(v(vin)[1]-v(vin)[0])
print near_dc_gain far_dc_gain
let division=v(vin)[1]-v(vin)[0]
let pin_at_zero=v(vin)[0]-0.2*division
set division_value="$&division"
set pin_at_zero_value="$&pin_at_zero"
setplot const
let pin_gain=$division_value
let pin_offset=$pin_at_zero_value

* FAR-CELL BANDWIDTH AND DC LEVEL
* Gain -3 dB below its value at 1 MHz at each pin level; the worst level gives the figure. The far
* cell's DC level against the near cell's comes from the operating point at 0.6 V, one plot back.
let far_cell_mhz=1e6
foreach level 100 350 600
  let source_level=($level/1000-pin_offset)/pin_gain
  alter vsource dc=$&source_level
  ac dec 20 1meg 20g
  let far_db=db(v(xarray.xcell15.hold))
  let near_db=db(v(xarray.xcell0.hold))
  wrdata response_{$level}.txt far_db near_db
  let far_limit=far_db[0]-3
  meas ac far_cell_hz when far_db=$&far_limit fall=1
  set bandwidth_value="$&far_cell_hz"
  if $level = 600
    setplot previous
    let far_dc_error_pct=100*abs(v(xarray.xcell15.hold)/v(xarray.xcell0.hold)-1)
    print far_dc_error_pct
  end
  setplot const
  let bandwidth_mhz=$bandwidth_value/1e6
  echo far_cell_{$level}mv_mhz = $&bandwidth_mhz
  if bandwidth_mhz < far_cell_mhz
    let far_cell_mhz=bandwidth_mhz
  end
end
print far_cell_mhz
.endc
.end
