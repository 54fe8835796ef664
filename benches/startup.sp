bias start-up after a fast and a slow supply ramp, with the comparator diode and the ramp as loads
.include ../circuits/bias.spice
.include ../circuits/ramp.spice

.csparam supply={vdd}

* SUPPLY
* 10 ns for the fast ramp, set again for the slow one. The slow ramp lasts 20 us, fifty times the settle
* after the fast one. A 100 us rise gave the same settle figures and took 143 s at tt against 40 s.
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 1

* BIAS AND LOADS
xbias vdd 0 vctrl vn vp icomp vbp vbc bias
vcomp comp icomp 0   $ meter
xcomp_diode comp comp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_cap vdd comp sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ comparator gate line decoupling
xramp vdd 0 vbp vbc 0 0 0 0 0 vdd 0 vramp0 ramp ramp
rstart vramp0 0 1k
rctrl vctrl 0 1k

.options method=gear

.control
set num_threads=1
save i(vcomp) v(vdd) v(vbp)

* FAST SUPPLY
* Both ramps run one after the other on one circuit, which halves the cost of the slow ramp's points
* against two circuits in one run. The fast run takes its final values at 3 us, over four times the
* slowest settle (the gate line's 0.65 us at ss_hot).
tran 10n 4u
meas tran final_fast find i(vcomp) at=3u
meas tran gate_fast find v(vbp) at=3u
let deviation_fast = abs(i(vcomp) / final_fast - 1)
let gate_error_fast = abs(v(vbp) - gate_fast)
meas tran t_fast when deviation_fast=0.01 cross=last
meas tran t_gate_fast when gate_error_fast=1m cross=last
set final_fast_value="$&final_fast"
set t_fast_value="$&t_fast"
set t_gate_fast_value="$&t_gate_fast"

* SLOW SUPPLY
alter @vsupply[pwl]=[ 0 0 20e-6 $&supply ]
tran 10n 24u
meas tran final_slow find i(vcomp) at=23u
meas tran gate_slow find v(vbp) at=23u
let deviation_slow = abs(i(vcomp) / final_slow - 1)
let gate_error_slow = abs(v(vbp) - gate_slow)
meas tran t_slow when deviation_slow=0.01 cross=last
meas tran t_gate_slow when gate_error_slow=1m cross=last

* REFERENCE CURRENT
let final_fast = $final_fast_value
let settle_fast_us = max($t_fast_value - 10n, 0) * 1e6
let settle_slow_us = max(t_slow - 20u, 0) * 1e6
let settle_us = max(settle_fast_us, settle_slow_us)

* RAMP GATE LINE
* Within 1 mV, which is about 1% of the unit current.
let ramp_gate_settle_us = max(max($t_gate_fast_value - 10n, 0), max(t_gate_slow - 20u, 0)) * 1e6

* A DEAD OR STUCK BIAS PRINTS NO FIGURE
let icomp_fast_ua = final_fast * 1e6
let icomp_slow_ua = final_slow * 1e6
let mismatch = abs(final_fast / final_slow - 1)
print icomp_fast_ua icomp_slow_ua
if (final_fast > 2u) & (final_slow > 2u) & (mismatch < 0.01)
  print settle_fast_us settle_slow_us settle_us ramp_gate_settle_us
else
  echo the reference current did not start or the two cases disagree
end
.endc
.end
