array input-referred noise estimate from .noise
.include ../circuits/comparator.spice
.include ../circuits/sample_cell.spice
.include ../circuits/array.spice

* ngspice has no periodic noise analysis, so this is an estimate: the track-mode noise on
* the far cell's Cs is what the switch freezes when it opens, and the comparator is taken
* at its trip point with a quiet held input. Pedestal subtraction removes only the fixed
* part of each pedestal, so every term below stays. KLU breaks .noise: sparse solver.
.option sparse

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iicomp icomp 0 4u $ bias block sink

* INPUT FROM A 50 OHM SOURCE
vsource source 0 dc 0.7 ac 1
rsource source vin 50

* REFERENCE AND RAMP
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 100
vramp ramp_source 0 0.07
rramp ramp_source ramp 300
cramp ramp 0 50p

* TAPS AND CAL
vtap_high tap_high 0 {vdd}
vcal_low cal_source 0 0
rcal cal_source cal 500
xarray vdd 0 vin vcal ramp cal icomp
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

* COMPARATOR AT ITS TRIP POINT
* A copy of the cell comparator on the array's bias line, with a quiet held input.
vheld held 0 0.35
vramp_test ramp_test 0 dc 0.2 ac 1 $ moved below the trip point later
xcomparator_test vdd 0 held ramp_test icomp out_test comparator
cout_test out_test 0 5f

.control
set num_threads=1

* SAMPLED NOISE
noise v(xarray.xcell15.hold) vsource dec 10 1k 1t
let sampled_mv=onoise_total*1000
print sampled_mv
set sampled_value="$&sampled_mv"

* COMPARATOR NOISE
* Integrated at the first-stage output from 1 kHz up and divided by that stage's gain,
* which is the noise inside the comparator's own bandwidth. The test input sits 3 mV below
* the held level, where the first stage is linear and the operating point converges; at the
* trip point itself it does not.
alter vramp_test dc=0.347
ac lin 1 1k 1k
let first_gain=mag(v(xcomparator_test.first))
set first_gain_value="$&first_gain"
noise v(xcomparator_test.first) vramp_test dec 10 1k 100g
let comparator_mv=onoise_total/$first_gain_value*1000
print comparator_mv
set comparator_value="$&comparator_mv"

* QUANTIZATION AND RAMP
* The ramp term is not simulated here: 0.2 mV is the ramp block's planning estimate.
let quantization_mv=2.2/sqrt(12)
let ramp_estimate_mv=0.2
print quantization_mv ramp_estimate_mv

* TOTAL
let input_referred_mv=sqrt($sampled_value^2+$comparator_value^2+quantization_mv^2+ramp_estimate_mv^2)
print input_referred_mv
.endc
.end
