delay-line step at the strongest and weakest control
.include ../circuits/channel.spice

.param vctrl_level={vdd}                  $ strongest control; the weakest is 0.7 V
.csparam half={vdd/2}

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vin_source vin_open 0 0.35
rin_source vin_open vin 50
vcal vcal 0 0.55
vramp0 vramp0_pin 0 0.085
rramp0 vramp0_pin vramp0 5
vctrl vctrl 0 {vctrl_level}

* LOGIC LEVELS
* armed and tracking, ramp held at VRAMP0, trim at mid-scale
varm arm 0 pwl(0 0 1n 0 1.1n {vdd})
vhold hold 0 0
vcal_gate cal 0 0
vlow ramp_low 0 0
vref ramp_ref 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vref_on ref_on 0 0
vref_low ref_low 0 0
vtrigger_source trigger_open 0 pulse(0 {vdd} 3n 100p 100p 400n 800n)
rtrigger trigger_open trigger 50

xchannel vdd 0 vin vcal vramp0 vctrl trigger arm hold cal ramp_low ramp_ref trim0 trim1 trim2 trim3 trim4
+ ref_on ref_low stopped line_ready comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13
+ comp14 comp15 channel

* Every operating point of the channel needs gmin stepping, so the direct attempt is skipped.
.options klu noopiter
.control
set num_threads=1
save v(xchannel.tap1) v(xchannel.tap15)
stop when v(xchannel.tap15) < $&half
tran 0.1n 80n
meas tran first_strong when v(xchannel.tap1)=$&half fall=1
meas tran last_strong when v(xchannel.tap15)=$&half fall=1
let step_fastest_ps = (last_strong - first_strong) / 14 * 1e12
print step_fastest_ps
* alter and not alterparam, whose reset would parse and expand the channel again
alter vctrl dc=0.7
delete all
save v(xchannel.tap1) v(xchannel.tap15)
stop when v(xchannel.tap15) < $&half
* The weak control's edges take nanoseconds: a 0.2 ns step moved the step by under 0.1 % against
* 0.1 ns at tt, ss_cold and ff_hot.
tran 0.2n 400n
meas tran first_weak when v(xchannel.tap1)=$&half fall=1
meas tran last_weak when v(xchannel.tap15)=$&half fall=1
let step_slowest_ps = (last_weak - first_weak) / 14 * 1e12
print step_slowest_ps
.endc
.end
