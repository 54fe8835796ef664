array pedestal spread and its comparator and switch parts, one DC level into 16 cells
.include ../circuits/array.spice

* The ramp crosses the trip points twice, at 0.55 V/us through a window around the level. In the
* first sweep every cell tracks, so each trip against the level is its comparator's offset alone.
* The cells then sample one after the other, and the second sweep gives the pedestals. The window runs
* from 30 mV below the level to 50 mV above: the trips lay 4 mV below to 30 mV above it in two seeds at
* tt and 1.62 V (sigma about 6.6 mV), and a trip outside the window fails the run.
.param level=0.35 window_low=0.03 window_high=0.05 slope=0.55e6
.param track_sweep=20n sweep_time={(window_low+window_high)/slope}
.param sample_start={track_sweep+sweep_time+160n} ramp_start={sample_start+6.8n}
.param sample_sweep={ramp_start+20n} stop_time={sample_sweep+sweep_time}
.csparam track_end={track_sweep+sweep_time}
.csparam sample_end={ramp_start}
.csparam stop_time={stop_time}

* The charge that each switch leaves on Cs is only resolved with a tight tolerance: at the
* default, numerical scatter of a few mV from cell to cell looks like mismatch.
.option reltol=1e-4
* The operating point needs gmin stepping, so the direct attempt is skipped.
.option noinit noopiter
.options klu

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
* Parked at the reset level, brought quickly to the window and swept through it, once while the
* cells track and once after they sample. The node lags its source by 15 ns (300 ohm and 50 pF),
* so it is given 150 ns back on the reset level before the first tap falls. With 50 ns it was still
* above that level, and the pedestals came out 1.4 mV lower.
vramp ramp_source 0 pwl(0 0.085 {track_sweep} {level-window_low} {track_sweep+sweep_time} {level+window_high}
+ {track_sweep+sweep_time+10n} 0.085 {ramp_start} 0.085 {sample_sweep} {level-window_low} {stop_time} {level+window_high})
rramp ramp_source ramp 300
cramp ramp 0 50p

* TAPS AND CAL
* A 200 ps edge a tap, 400 ps apart, as the delay line delivers them.
vtap0 tap0_source 0 pwl(0 {vdd} {sample_start} {vdd} {sample_start+0.2n} 0)
rtap0 tap0_source tap0 500
vtap1 tap1_source 0 pwl(0 {vdd} {sample_start+0.4n} {vdd} {sample_start+0.6n} 0)
rtap1 tap1_source tap1 500
vtap2 tap2_source 0 pwl(0 {vdd} {sample_start+0.8n} {vdd} {sample_start+1.0n} 0)
rtap2 tap2_source tap2 500
vtap3 tap3_source 0 pwl(0 {vdd} {sample_start+1.2n} {vdd} {sample_start+1.4n} 0)
rtap3 tap3_source tap3 500
vtap4 tap4_source 0 pwl(0 {vdd} {sample_start+1.6n} {vdd} {sample_start+1.8n} 0)
rtap4 tap4_source tap4 500
vtap5 tap5_source 0 pwl(0 {vdd} {sample_start+2.0n} {vdd} {sample_start+2.2n} 0)
rtap5 tap5_source tap5 500
vtap6 tap6_source 0 pwl(0 {vdd} {sample_start+2.4n} {vdd} {sample_start+2.6n} 0)
rtap6 tap6_source tap6 500
vtap7 tap7_source 0 pwl(0 {vdd} {sample_start+2.8n} {vdd} {sample_start+3.0n} 0)
rtap7 tap7_source tap7 500
vtap8 tap8_source 0 pwl(0 {vdd} {sample_start+3.2n} {vdd} {sample_start+3.4n} 0)
rtap8 tap8_source tap8 500
vtap9 tap9_source 0 pwl(0 {vdd} {sample_start+3.6n} {vdd} {sample_start+3.8n} 0)
rtap9 tap9_source tap9 500
vtap10 tap10_source 0 pwl(0 {vdd} {sample_start+4.0n} {vdd} {sample_start+4.2n} 0)
rtap10 tap10_source tap10 500
vtap11 tap11_source 0 pwl(0 {vdd} {sample_start+4.4n} {vdd} {sample_start+4.6n} 0)
rtap11 tap11_source tap11 500
vtap12 tap12_source 0 pwl(0 {vdd} {sample_start+4.8n} {vdd} {sample_start+5.0n} 0)
rtap12 tap12_source tap12 500
vtap13 tap13_source 0 pwl(0 {vdd} {sample_start+5.2n} {vdd} {sample_start+5.4n} 0)
rtap13 tap13_source tap13 500
vtap14 tap14_source 0 pwl(0 {vdd} {sample_start+5.6n} {vdd} {sample_start+5.8n} 0)
rtap14 tap14_source tap14 500
vtap15 tap15_source 0 pwl(0 {vdd} {sample_start+6.0n} {vdd} {sample_start+6.2n} 0)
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
tran 1n $&stop_time 0 2n
meas tran pin_level find v(vin) at=0.5n

* TRIP POINTS
* A trip outside its sweep leaves its measure unset, and the run fails.
let offset=vector(16)
let pedestal=vector(16)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tracking$cell find v(ramp) when v(comp$cell)=v(half) rise=1 to=$&track_end
  meas tran sampled$cell find v(ramp) when v(comp$cell)=v(half) rise=1 from=$&sample_end
  let offset[$cell]=tracking{$cell}-pin_level
  let pedestal[$cell]=sampled{$cell}-pin_level
end

* SPREAD
let pedestal_mean=mean(pedestal)
let deviation=pedestal-pedestal_mean
let sigma_mv=sqrt(mean(deviation*deviation)*16/15)*1000
let within=abs(deviation) le 0.03
let within_30mv_fraction=mean(within)
let mean_pedestal_mv=pedestal_mean*1000
print sigma_mv within_30mv_fraction mean_pedestal_mv

* COMPARATOR AND SWITCH PARTS
let offset_deviation=offset-mean(offset)
let comparator_sigma_mv=sqrt(mean(offset_deviation*offset_deviation)*16/15)*1000
let switch=pedestal-offset
let switch_deviation=switch-mean(switch)
let switch_sigma_mv=sqrt(mean(switch_deviation*switch_deviation)*16/15)*1000
let mean_comparator_mv=mean(offset)*1000
let mean_switch_mv=mean(switch)*1000
print comparator_sigma_mv switch_sigma_mv mean_comparator_mv mean_switch_mv
.endc
.end
