.subckt ramp vdd vss vbp_ramp vbc_ramp trim0 trim1 trim2 trim3 trim4 rst_low rst_ref vramp0 ramp
* RESET DECODE
xmrun_p1 run_mid rst_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrun_p2 run rst_ref run_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrun_n1 run rst_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrun_n2 run rst_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold_p hold run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhold_n hold run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM DECODE
xmoff0_p1 off0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff0_p2 off0 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff0_n1 off0 trim0 off0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff0_n2 off0_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon0_p on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon0_n on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmoff1_p1 off1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff1_p2 off1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff1_n1 off1 trim1 off1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff1_n2 off1_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon1_p on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon1_n on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmoff2_p1 off2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff2_p2 off2 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff2_n1 off2 trim2 off2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff2_n2 off2_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2_p on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon2_n on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmoff3_p1 off3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff3_p2 off3 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff3_n1 off3 trim3 off3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff3_n2 off3_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon3_p on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon3_n on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmoff4_p1 off4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff4_p2 off4 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff4_n1 off4 trim4 off4_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff4_n2 off4_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon4_p on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon4_n on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNIT SOURCES
* Every unit runs all the time and is steered to the ramp or to VSS, so the gate lines never see
* a trim step. The steering switches also act as a second cascode.
xmsource_base tail_base vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same unit as the bias reference
xmcascode_base steer_base vbc_ramp tail_base vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_base ramp hold steer_base vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ steer node near 1.1 V at any ramp level, 0.22 V over the cascode at ss_cold
xmdump_base vss run steer_base vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmsource_bit0 tail_bit0 vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_bit0 steer_bit0 vbc_ramp tail_bit0 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_bit0 ramp off0 steer_bit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump_bit0 vss on0 steer_bit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmsource_bit1 tail_bit1 vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_bit1 steer_bit1 vbc_ramp tail_bit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_bit1 ramp off1 steer_bit1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump_bit1 vss on1 steer_bit1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmsource_bit2 tail_bit2 vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_bit2 steer_bit2 vbc_ramp tail_bit2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_bit2 ramp off2 steer_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump_bit2 vss on2 steer_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmsource_bit3 tail_bit3 vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_bit3 steer_bit3 vbc_ramp tail_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_bit3 ramp off3 steer_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump_bit3 vss on3 steer_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmsource_bit4 tail_bit4 vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_bit4 steer_bit4 vbc_ramp tail_bit4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_bit4 ramp off4 steer_bit4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump_bit4 vss on4 steer_bit4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMP CAPACITOR
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28   $ 51 pF at tt

* RESET SWITCHES
xmlow ramp rst_low vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmstart ramp rst_ref vramp0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 113 ohm at ss_hot
.ends ramp
