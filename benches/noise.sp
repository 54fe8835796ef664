array input-referred noise estimate from .noise, with the ramp block
.include ../circuits/bias.spice
.include ../circuits/ramp.spice
.include ../circuits/array.spice

* ngspice has no periodic noise analysis, so this is an estimate. The track-mode noise on the far
* cell's Cs is what the switch freezes when it opens. The comparator is taken just below its trip
* point. The ramp's current noise integrates on its capacitor over a whole conversion (1.024 us), and
* its reset leaves kT/C. Pedestal subtraction removes only the fixed part of each pedestal, so every
* term stays, and the table adds its own noise. KLU breaks .noise: sparse solver.
.option sparse
* Every operating point here needs gmin stepping, so the direct attempt is skipped. keepopinfo
* keeps each analysis's operating point as a plot, which saves solving it again with op.
.option noinit noopiter keepopinfo
.csparam supply={vdd}

* SUPPLIES, BIAS AND CONTROL
vdd vdd 0 {vdd}
vvctrl vctrl 0 1.0
xbias vdd 0 vctrl vn vp icomp vbp_ramp vbc_ramp bias

* INPUT FROM A 50 OHM SOURCE
vsource source 0 dc 0.7
rsource source vin 50

* REFERENCE
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 100

* RAMP
* The logic's buffers drive reset and trim through 100 ohm. The ramp node is held through a meter,
* whose current is the ramp's output current. Its resistance is raised to 1 Tohm when the reset
* switch alone must hold the node.
vramp0 vramp0_pin 0 dc 0.085
rramp0 vramp0_pin vramp0 5
vlow low_source 0 0
rlow low_source ramp_low 100
vreference reference_source 0 0
rreference reference_source ramp_ref 100
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 100
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 100
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 100
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 100
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 100
xramp vdd 0 vbp_ramp vbc_ramp trim0 trim1 trim2 trim3 trim4 ramp_low ramp_ref vramp0 ramp ramp
vhold ramp_level 0 dc 0.085 ac 1
rhold ramp_level ramp 1m
hmeter ramp_current 0 vhold 1

* TAPS AND CAL
vtap_high tap_high 0 {vdd}
vcal_low cal_source 0 0
rcal cal_source cal 500
xarray vdd 0 vin vcal ramp cal icomp
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ tap_high tap_high tap_high tap_high tap_high tap_high tap_high tap_high
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

.control
set num_threads=1

* SAMPLED NOISE
* The ramp sits at its start level while the cells sample.
noise v(xarray.xcell15.hold) vhold dec 10 1k 1t
let sampled_mv=onoise_total*1000
print sampled_mv
set sampled_value="$&sampled_mv"

* COMPARATOR NOISE
* Integrated at the first-stage output from 1 kHz up and divided by that stage's gain at 1 kHz,
* which is the noise inside the comparator's own bandwidth. The ramp sits 3 mV below the held
* level, where the first stage is linear and the operating point converges; at the trip point
* itself it does not. The held level comes from the sampled run's operating point, two plots back.
setplot previous
setplot previous
let below_trip=v(xarray.xcell15.hold)-0.003
alter vhold dc=$&below_trip
noise v(xarray.xcell15.xcomparator.first) vhold dec 10 1k 100g
set integrated_value="$&onoise_total"
setplot previous
let first_gain=onoise_spectrum[0]/inoise_spectrum[0]
let comparator_mv=$integrated_value/first_gain*1000
print comparator_mv
set comparator_value="$&comparator_mv"

* RAMP SLOPE AND TRIM
* Mid-conversion, with the ramp held at 0.35 V and every comparator 0.25 V short of firing. The
* trim is set as calibration would set it, to the step nearest 0.55 V/us, from the current of the
* 30 base units and the node's capacitance at 1 MHz.
alter vsource dc=1.2
alter vhold dc=0.35
ac lin 1 1meg 1meg
let capacitance=abs(imag(i(vhold)))/(2*pi*1e6)
set capacitance_value="$&capacitance"
* base current at the AC run's operating point
setplot previous
let base_current=abs(i(vhold))
set base_value="$&base_current"
let units=0.55e6*$capacitance_value/($base_value/30)
let trim=floor(units-30+0.5)
if trim < 0
  let trim=0
end
if trim > 31
  let trim=31
end
print trim
set trim_value="$&trim"
let place=1
foreach bit 0 1 2 3 4
  let level=supply*(floor($trim_value/place)-2*floor($trim_value/(2*place)))
  alter vtrim{$bit} dc=$&level
  let place=place*2
end

* RAMP CURRENT NOISE
* The ramp voltage after T is the current integrated on C, so its variance is the integral of
* S_i(f) (sin(pi f T)/(pi f C))^2 df with T = 1.024 us, a whole conversion. Above 4/T the sine's
* square is replaced by its mean of 1/2, because the grid no longer resolves it. The integral starts
* at 1 kHz like the other terms. The kernel is flat below 1/T, so every decade of flicker noise
* left out below 1 kHz would add about what the decade from 1 to 10 kHz adds.
noise v(ramp_current) vhold dec 100 1k 1g
setplot previous
let frequency_hz=frequency
let density=onoise_spectrum
let points=length(frequency_hz)
let kernel=(sin(pi*frequency_hz*1.024e-6)/(pi*frequency_hz*$capacitance_value))^2
let smooth=0.5/(pi*frequency_hz*$capacitance_value)^2
let above=frequency_hz gt 4/1.024e-6
let weight=kernel*(1-above)+smooth*above
let integrand=density*density*weight
let steps=frequency_hz[1,points-1]-frequency_hz[0,points-2]
let areas=(integrand[1,points-1]+integrand[0,points-2])/2*steps
let ramp_current_mv=sqrt(mean(areas)*(points-1))*1000
print ramp_current_mv
set ramp_current_value="$&ramp_current_mv"

* SLOPE AT THE TRIM
* From the operating point of the current noise run, one plot back.
setplot previous
let slope=abs(i(vhold))/$capacitance_value
let lsb_mv=slope*4e-9*1000
let ramp_capacitance_pf=$capacitance_value*1e12
print lsb_mv ramp_capacitance_pf
set lsb_value="$&lsb_mv"

* RAMP RESET
* The reset switch to VRAMP0 holds the node alone, and the noise left on it is the reset's kT/C.
alter rhold=1e12
alter vreference dc=$&supply
noise v(ramp) vhold dec 10 1k 1t
let ramp_reset_mv=onoise_total*1000
print ramp_reset_mv
set ramp_reset_value="$&ramp_reset_mv"

* QUANTIZATION AND PEDESTAL TABLE
* The table averages 64 baseline events. The ramp's noise is common to the 16 cells of an event
* and leaves the table with the mean of the 16, so only the sampled and comparator terms remain.
let quantization_mv=$lsb_value/sqrt(12)
let pedestal_events=64
let pedestal_table_mv=sqrt(($sampled_value^2+$comparator_value^2)/pedestal_events)
print quantization_mv pedestal_events pedestal_table_mv

* TOTAL
let input_referred_mv=sqrt($sampled_value^2+$comparator_value^2+$ramp_current_value^2+$ramp_reset_value^2+quantization_mv^2+pedestal_table_mv^2)
print input_referred_mv
.endc
.end
