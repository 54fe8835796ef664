ramp slope at both trim ends and two-step reset, bias and ramp on transistors
.include ../circuits/bias.spice
.include ../circuits/ramp.spice

* SUPPLY
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vbias_meter vdd vdd_bias 0
vramp_meter vdd vdd_ramp 0

* BLOCKS
xbias vdd_bias 0 vctrl vn vp icomp vbp_ramp vbc_ramp bias
xramp vdd_ramp 0 vbp_ramp vbc_ramp trim0 trim1 trim2 trim3 trim4 rst_low rst_ref vramp0_pin ramp ramp

* LOADS
xcomp_diode icomp icomp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vctrl_source ctrl_source 0 0   $ replica off, so the bias current is the bias alone
rctrl ctrl_source vctrl 1k
rbus ramp ramp_far 100   $ ramp bus, about 800 um of met2
cbus ramp_far 0 0.15p
ccomparators ramp_far 0 1p   $ 16 comparator inputs

* RAMP START LEVEL
vstart start_ideal 0 0.07
rstart start_ideal vramp0_pin 20   $ off-chip source, pad and bond

* SEQUENCER
* Stands in for the logic. Each reset starts when the ramp passes 0.65 V, as after 256 counts at the
* nominal slope: 8 cycles to VSS, then 32 cycles to VRAMP0. The state nodes hold seconds since start.
bfirst 0 first i=((time > 2.2u) && ((v(ramp_far) > 0.65) || (v(first) > 1e-12))) ? 1 : 0
cfirst first 0 1
rfirst first 0 1e15
bsecond 0 second i=((v(first) > 160n) && ((v(ramp_far) > 0.65) || (v(second) > 1e-12))) ? 1 : 0
csecond second 0 1
rsecond second 0 1e15
blow low_cmd 0 v={vdd} * ((time < 2u) || ((v(first) > 1e-12) && (v(first) < 32n)) || ((v(second) > 1e-12) && (v(second) < 32n)))
bref ref_cmd 0 v={vdd} * (((time >= 2u) && (time < 2.128u)) || ((v(first) >= 32n) && (v(first) < 160n)) || ((v(second) >= 32n) && (v(second) < 160n)))
btrim trim_cmd 0 v={vdd} * (v(first) >= 64n)
rlow low_cmd low_edge 1k
clow low_edge 0 45f   $ 100 ps edges
rref ref_cmd ref_edge 1k
cref ref_edge 0 45f
rtrim trim_cmd trim_edge 1k
ctrim trim_edge 0 45f

* LOGIC BUFFERS
xbuffer_low low_edge 0 0 vdd vdd rst_low sky130_fd_sc_hd__buf_2
xbuffer_ref ref_edge 0 0 vdd vdd rst_ref sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim_edge 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim_edge 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim_edge 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim_edge 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_trim4 trim_edge 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2

* ERROR TO VRAMP0
berror error 0 v=abs(v(ramp_far) - 0.07)

.options method=gear
.tran 1n 8u
.save v(vdd) v(ramp_far) v(rst_ref) v(error) v(first) v(second) v(vbp_ramp) i(vbias_meter) i(vramp_meter)

.control
set num_threads=1
* The run ends once the second reset has had its 32 cycles to VRAMP0, not at the upper bound above.
stop when v(second) > 170n
run

* SLOPES
meas tran t_low_start when v(ramp_far)=0.1 rise=1 from=2.1u
meas tran t_low_end when v(ramp_far)=0.6 rise=1 from=2.1u
meas tran t_high_start when v(ramp_far)=0.1 rise=2 from=2.1u
meas tran t_high_end when v(ramp_far)=0.6 rise=2 from=2.1u
let slope_lowest_pct = 100 * 0.5 / (t_low_end - t_low_start) / 0.55e6
let slope_highest_pct = 100 * 0.5 / (t_high_end - t_high_start) / 0.55e6

* LINEARITY FROM 0.08 TO 0.63 V
meas tran t_low_a when v(ramp_far)=0.08 rise=1 from=2.1u
meas tran t_low_b when v(ramp_far)=0.2 rise=1 from=2.1u
meas tran t_low_c when v(ramp_far)=0.5 rise=1 from=2.1u
meas tran t_low_d when v(ramp_far)=0.63 rise=1 from=2.1u
meas tran t_high_a when v(ramp_far)=0.08 rise=2 from=2.1u
meas tran t_high_b when v(ramp_far)=0.2 rise=2 from=2.1u
meas tran t_high_c when v(ramp_far)=0.5 rise=2 from=2.1u
meas tran t_high_d when v(ramp_far)=0.63 rise=2 from=2.1u
let change_low = (0.13 / (t_low_d - t_low_c)) / (0.12 / (t_low_b - t_low_a)) - 1
let change_high = (0.13 / (t_high_d - t_high_c)) / (0.12 / (t_high_b - t_high_a)) - 1
let slope_change_pct = 100 * max(abs(change_low), abs(change_high))

* RESET FROM 0.65 V
meas tran t_reset when v(second)=1e-11 rise=1
let t_from = t_reset + 30n
let t_end = t_reset + 159n
meas tran t_settled when v(error)=0.5m cross=last from=$&t_from to=$&t_end
meas tran error_end find v(error) at=$&t_end
let reset_settle_ns = (t_settled - t_reset) * 1e9

* START OF THE TRIM 31 RAMP
* All 61 units leave VSS for the ramp at the release, the largest step the gate line sees.
meas tran supply_level find v(vdd) at=2u
let half_supply = supply_level / 2
meas tran t_release when v(rst_ref)=$&half_supply fall=2
let t_before = t_release - 2n
let t_after = t_release + 200n
meas tran gate_before find v(vbp_ramp) at=$&t_before
meas tran gate_max max v(vbp_ramp) from=$&t_release to=$&t_after
meas tran gate_min min v(vbp_ramp) from=$&t_release to=$&t_after
let release_gate_step_mv = 1e3 * max(abs(gate_max - gate_before), abs(gate_min - gate_before))
let start_offset_mv = 1e3 * (0.1 - 0.5 * (t_high_start - t_release) / (t_high_end - t_high_start) - 0.07)

* CURRENTS DURING THE TRIM 31 RAMP
* Every unit runs all the time, steered to the ramp or to VSS, so the block current is 61 units.
meas tran ramp_current avg i(vramp_meter) from=$&t_high_start to=$&t_high_end
meas tran bias_current avg i(vbias_meter) from=$&t_high_start to=$&t_high_end
let ramp_supply_ua = ramp_current * 1e6
let bias_supply_ua = bias_current * 1e6
let unit_current_na = ramp_current / 61 * 1e9

print slope_lowest_pct slope_highest_pct slope_change_pct start_offset_mv unit_current_na ramp_supply_ua bias_supply_ua release_gate_step_mv
if error_end < 0.5m
  print reset_settle_ns
else
  echo reset did not settle within 40 cycles
end
.endc
.end
