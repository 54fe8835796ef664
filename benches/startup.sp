bias start-up after a fast and a slow supply ramp, with the comparator diode and the ramp as loads
.include ../circuits/bias.spice
.include ../circuits/ramp.spice

* FAST SUPPLY
vsupply_fast supply_fast 0 pwl(0 0 10n {vdd})
rsupply_fast supply_fast vdd_fast 1
xbias_fast vdd_fast 0 vctrl_fast vn_fast vp_fast icomp_fast vbp_fast vbc_fast bias
vcomp_fast comp_fast icomp_fast 0   $ meter
xcomp_diode_fast comp_fast comp_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_cap_fast vdd_fast comp_fast sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ comparator gate line decoupling
xramp_fast vdd_fast 0 vbp_fast vbc_fast 0 0 0 0 0 vdd_fast 0 vramp0_fast ramp_fast ramp
rstart_fast vramp0_fast 0 1k
rctrl_fast vctrl_fast 0 1k

* SLOW SUPPLY
* 20 us, fifty times the settle after the fast ramp. A 100 us rise gave the same settle figures and took
* 143 s at tt against 40 s.
vsupply_slow supply_slow 0 pwl(0 0 20u {vdd})
rsupply_slow supply_slow vdd_slow 1
xbias_slow vdd_slow 0 vctrl_slow vn_slow vp_slow icomp_slow vbp_slow vbc_slow bias
vcomp_slow comp_slow icomp_slow 0   $ meter
xcomp_diode_slow comp_slow comp_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_cap_slow vdd_slow comp_slow sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xramp_slow vdd_slow 0 vbp_slow vbc_slow 0 0 0 0 0 vdd_slow 0 vramp0_slow ramp_slow ramp
rstart_slow vramp0_slow 0 1k
rctrl_slow vctrl_slow 0 1k

.options method=gear
.tran 10n 24u
.save i(vcomp_fast) i(vcomp_slow) v(vdd_fast) v(vdd_slow) v(vbp_fast) v(vbp_slow)

.control
set num_threads=1
run

* REFERENCE CURRENT
meas tran final_fast find i(vcomp_fast) at=23u
meas tran final_slow find i(vcomp_slow) at=23u
let deviation_fast = abs(i(vcomp_fast) / final_fast - 1)
let deviation_slow = abs(i(vcomp_slow) / final_slow - 1)
meas tran t_fast when deviation_fast=0.01 cross=last
meas tran t_slow when deviation_slow=0.01 cross=last
let settle_fast_us = max(t_fast - 10n, 0) * 1e6
let settle_slow_us = max(t_slow - 20u, 0) * 1e6
let settle_us = max(settle_fast_us, settle_slow_us)

* RAMP GATE LINE
* Within 1 mV, which is about 1% of the unit current.
meas tran gate_fast find v(vbp_fast) at=23u
meas tran gate_slow find v(vbp_slow) at=23u
let gate_error_fast = abs(v(vbp_fast) - gate_fast)
let gate_error_slow = abs(v(vbp_slow) - gate_slow)
meas tran t_gate_fast when gate_error_fast=1m cross=last
meas tran t_gate_slow when gate_error_slow=1m cross=last
let ramp_gate_settle_us = max(max(t_gate_fast - 10n, 0), max(t_gate_slow - 20u, 0)) * 1e6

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
