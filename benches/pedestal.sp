array pedestal spread, one DC level into 16 cells and a slow ramp
.include ../circuits/comparator.spice
.include ../circuits/sample_cell.spice
.include ../circuits/array.spice

.param level=0.35 ramp_start=7.8n

* The charge that each switch leaves on Cs is only resolved with a tight tolerance: at the
* default, numerical scatter of a few mV from cell to cell looks like mismatch.
.option reltol=1e-4

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iicomp icomp 0 4u $ bias block sink

* INPUT FROM A 50 OHM SOURCE
vsource source 0 {2*level}
rsource source vin 50

* REFERENCE
vvcal vcal_source 0 0.55
rvcal vcal_source vcal 100

* RAMP
* Parked at the reset level while the cells sample, brought quickly to 60 mV below the
* input, then 0.55 V/us through every trip point.
vramp ramp_source 0 pwl(0 0.07 {ramp_start} 0.07 {ramp_start+20n} {level-0.06} {ramp_start+20n+0.15/0.55e6} {level+0.09})
rramp ramp_source ramp 300
cramp ramp 0 50p

* TAPS AND CAL
* A 200 ps edge a tap, 400 ps apart, as the delay line delivers them.
vtap0 tap0_source 0 pwl(0 {vdd} 1.0n {vdd} 1.2n 0)
rtap0 tap0_source tap0 500
vtap1 tap1_source 0 pwl(0 {vdd} 1.4n {vdd} 1.6n 0)
rtap1 tap1_source tap1 500
vtap2 tap2_source 0 pwl(0 {vdd} 1.8n {vdd} 2.0n 0)
rtap2 tap2_source tap2 500
vtap3 tap3_source 0 pwl(0 {vdd} 2.2n {vdd} 2.4n 0)
rtap3 tap3_source tap3 500
vtap4 tap4_source 0 pwl(0 {vdd} 2.6n {vdd} 2.8n 0)
rtap4 tap4_source tap4 500
vtap5 tap5_source 0 pwl(0 {vdd} 3.0n {vdd} 3.2n 0)
rtap5 tap5_source tap5 500
vtap6 tap6_source 0 pwl(0 {vdd} 3.4n {vdd} 3.6n 0)
rtap6 tap6_source tap6 500
vtap7 tap7_source 0 pwl(0 {vdd} 3.8n {vdd} 4.0n 0)
rtap7 tap7_source tap7 500
vtap8 tap8_source 0 pwl(0 {vdd} 4.2n {vdd} 4.4n 0)
rtap8 tap8_source tap8 500
vtap9 tap9_source 0 pwl(0 {vdd} 4.6n {vdd} 4.8n 0)
rtap9 tap9_source tap9 500
vtap10 tap10_source 0 pwl(0 {vdd} 5.0n {vdd} 5.2n 0)
rtap10 tap10_source tap10 500
vtap11 tap11_source 0 pwl(0 {vdd} 5.4n {vdd} 5.6n 0)
rtap11 tap11_source tap11 500
vtap12 tap12_source 0 pwl(0 {vdd} 5.8n {vdd} 6.0n 0)
rtap12 tap12_source tap12 500
vtap13 tap13_source 0 pwl(0 {vdd} 6.2n {vdd} 6.4n 0)
rtap13 tap13_source tap13 500
vtap14 tap14_source 0 pwl(0 {vdd} 6.6n {vdd} 6.8n 0)
rtap14 tap14_source tap14 500
vtap15 tap15_source 0 pwl(0 {vdd} 7.0n {vdd} 7.2n 0)
rtap15 tap15_source tap15 500
vcal_low cal_source 0 0
rcal cal_source cal 500
xarray vdd 0 vin vcal ramp cal icomp
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

.control
set num_threads=1
save ramp vin half comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
tran 1n 300n 0 2n

* TRIP POINTS
meas tran trip0 find v(ramp) when v(comp0)=v(half) rise=1
meas tran trip1 find v(ramp) when v(comp1)=v(half) rise=1
meas tran trip2 find v(ramp) when v(comp2)=v(half) rise=1
meas tran trip3 find v(ramp) when v(comp3)=v(half) rise=1
meas tran trip4 find v(ramp) when v(comp4)=v(half) rise=1
meas tran trip5 find v(ramp) when v(comp5)=v(half) rise=1
meas tran trip6 find v(ramp) when v(comp6)=v(half) rise=1
meas tran trip7 find v(ramp) when v(comp7)=v(half) rise=1
meas tran trip8 find v(ramp) when v(comp8)=v(half) rise=1
meas tran trip9 find v(ramp) when v(comp9)=v(half) rise=1
meas tran trip10 find v(ramp) when v(comp10)=v(half) rise=1
meas tran trip11 find v(ramp) when v(comp11)=v(half) rise=1
meas tran trip12 find v(ramp) when v(comp12)=v(half) rise=1
meas tran trip13 find v(ramp) when v(comp13)=v(half) rise=1
meas tran trip14 find v(ramp) when v(comp14)=v(half) rise=1
meas tran trip15 find v(ramp) when v(comp15)=v(half) rise=1
meas tran pin_level find v(vin) at=0.5n

* SPREAD
let pedestal=vector(16)
let pedestal[0]=trip0-pin_level
let pedestal[1]=trip1-pin_level
let pedestal[2]=trip2-pin_level
let pedestal[3]=trip3-pin_level
let pedestal[4]=trip4-pin_level
let pedestal[5]=trip5-pin_level
let pedestal[6]=trip6-pin_level
let pedestal[7]=trip7-pin_level
let pedestal[8]=trip8-pin_level
let pedestal[9]=trip9-pin_level
let pedestal[10]=trip10-pin_level
let pedestal[11]=trip11-pin_level
let pedestal[12]=trip12-pin_level
let pedestal[13]=trip13-pin_level
let pedestal[14]=trip14-pin_level
let pedestal[15]=trip15-pin_level
let pedestal_mean=mean(pedestal)
let deviation=pedestal-pedestal_mean
let sigma_mv=sqrt(mean(deviation*deviation)*16/15)*1000
let within=abs(deviation) le 0.03
let within_30mv_fraction=mean(within)
let mean_pedestal_mv=pedestal_mean*1000
print sigma_mv within_30mv_fraction mean_pedestal_mv
.endc
.end
