.subckt bias vdd vss vctrl vn vp icomp vbp_ramp vbc_ramp
* BETA MULTIPLIER
* M1's gate sits on a divider from its drain, so M2's gate is 1.41 VGS1 and the core resistor carries
* delta-VGS plus 0.41 VGS1. The PTAT and VGS parts nearly cancel in temperature, so the current
* follows R and the ramp slope follows R and C, not mobility.
xmp1_0 gate_2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ twice the resistor branch, feeds M1 and the divider
xmp1_1 gate_2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ wide for a low VSG: M2 keeps its drain headroom at ss_cold
xmn1 gate_2 gate_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_0 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ eight times M1
xmn2_1 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_2 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_3 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_4 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_5 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_6 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2_7 gate_p gate_2 source_2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcore1 source_2 core_a vss sky130_fd_pr__res_high_po w=0.69 l=40
xrcore2 core_a core_b vss sky130_fd_pr__res_high_po w=0.69 l=40
xrcore3 core_b vss vss sky130_fd_pr__res_high_po w=0.69 l=40   $ 58 kohm in all
xrupper1 gate_2 upper_a vss sky130_fd_pr__res_high_po w=0.35 l=40
xrupper2 upper_a gate_1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrlower1 gate_1 lower_a vss sky130_fd_pr__res_high_po w=0.35 l=39
xrlower2 lower_a lower_b vss sky130_fd_pr__res_high_po w=0.35 l=39
xrlower3 lower_b lower_c vss sky130_fd_pr__res_high_po w=0.35 l=39
xrlower4 lower_c lower_d vss sky130_fd_pr__res_high_po w=0.35 l=39
xrlower5 lower_d vss vss sky130_fd_pr__res_high_po w=0.35 l=39   $ upper over lower sets the VGS share

* START-UP
* At low current the divider takes nearly all of MP1's current and M1 starves, so the kick senses
* M1's own current and holds until M1 conducts.
xmpull kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ weak, the only current left once started
xmsense kick gate_1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ quarter copy of M1
xmkick gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNIT CURRENT LINE
xmunit_copy unit gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmunit_diode_0 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long: drain voltages below differ by 0.5 V over the corners
xmunit_diode_1 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmunit_diode_2 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmunit_diode_3 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmunit_diode_4 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmunit_diode_5 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmunit_diode_6 unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR CURRENT
xmcomp_sink_0 icomp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5/7 of the unit line, 4 uA at tt
xmcomp_sink_1 icomp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcomp_sink_2 icomp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcomp_sink_3 icomp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcomp_sink_4 icomp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMP SOURCE GATE LINES
xmramp_sink_0 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_1 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_2 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_3 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_4 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_5 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_6 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_7 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_8 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp_sink_9 vbp_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_0 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twelve ramp units, 0.67 uA each at tt
xmref_source_1 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_2 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_3 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_4 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_5 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_6 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_7 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_8 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_9 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_10 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_source_11 reference_tail vbp_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_0 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_1 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_2 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_3 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_4 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_5 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_6 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_7 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_8 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_9 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_10 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_cascode_11 vbp_ramp vbc_ramp reference_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_sink_0 vbc_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_sink_1 vbc_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_sink_2 vbc_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_sink_3 vbc_ramp unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_diode vbc_ramp vbc_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ weak diode, leaves 0.25 V across the unit source at ss_cold
xcap_source_gate vdd vbp_ramp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcap_cascode_gate vdd vbc_ramp sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* DELAY-LINE CONTROL REPLICA
rvn vctrl vn 1   $ wire
xmreplica_n vp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmreplica_p vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends bias
