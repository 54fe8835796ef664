.subckt array vdd vss vin vcal ramp cal icomp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
* TERMINATION
* Ten 500 ohm segments in parallel keep the current density near 0.4 mA/um at 0.6 V.
xterm0 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13 $ 500 ohm each
xterm1 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm2 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm3 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm4 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm5 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm6 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm7 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm8 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm9 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* INPUT LINE
* Met5, 4 um wide, 20 um a cell: 0.15 ohm and 2 fF a segment, 2.6 ohm and 36 fF in all (estimate).
rline0 vin line_dummy0 0.145
cline0 line_dummy0 vss 2f
rline1 line_dummy0 line0 0.145
cline1 line0 vss 2f
rline2 line0 line1 0.145
cline2 line1 vss 2f
rline3 line1 line2 0.145
cline3 line2 vss 2f
rline4 line2 line3 0.145
cline4 line3 vss 2f
rline5 line3 line4 0.145
cline5 line4 vss 2f
rline6 line4 line5 0.145
cline6 line5 vss 2f
rline7 line5 line6 0.145
cline7 line6 vss 2f
rline8 line6 line7 0.145
cline8 line7 vss 2f
rline9 line7 line8 0.145
cline9 line8 vss 2f
rline10 line8 line9 0.145
cline10 line9 vss 2f
rline11 line9 line10 0.145
cline11 line10 vss 2f
rline12 line10 line11 0.145
cline12 line11 vss 2f
rline13 line11 line12 0.145
cline13 line12 vss 2f
rline14 line12 line13 0.145
cline14 line13 vss 2f
rline15 line13 line14 0.145
cline15 line14 vss 2f
rline16 line14 line15 0.145
cline16 line15 vss 2f
rline17 line15 line_dummy1 0.145
cline17 line_dummy1 vss 2f

* CELLS
* Each cell reaches the line through a via stack and a short strap (estimate).
rtap_line0 line0 cell_line0 1
xcell0 vdd vss cell_line0 vcal ramp tap_in0 cal icomp comp0 sample_cell
rtap_line1 line1 cell_line1 1
xcell1 vdd vss cell_line1 vcal ramp tap_in1 cal icomp comp1 sample_cell
rtap_line2 line2 cell_line2 1
xcell2 vdd vss cell_line2 vcal ramp tap_in2 cal icomp comp2 sample_cell
rtap_line3 line3 cell_line3 1
xcell3 vdd vss cell_line3 vcal ramp tap_in3 cal icomp comp3 sample_cell
rtap_line4 line4 cell_line4 1
xcell4 vdd vss cell_line4 vcal ramp tap_in4 cal icomp comp4 sample_cell
rtap_line5 line5 cell_line5 1
xcell5 vdd vss cell_line5 vcal ramp tap_in5 cal icomp comp5 sample_cell
rtap_line6 line6 cell_line6 1
xcell6 vdd vss cell_line6 vcal ramp tap_in6 cal icomp comp6 sample_cell
rtap_line7 line7 cell_line7 1
xcell7 vdd vss cell_line7 vcal ramp tap_in7 cal icomp comp7 sample_cell
rtap_line8 line8 cell_line8 1
xcell8 vdd vss cell_line8 vcal ramp tap_in8 cal icomp comp8 sample_cell
rtap_line9 line9 cell_line9 1
xcell9 vdd vss cell_line9 vcal ramp tap_in9 cal icomp comp9 sample_cell
rtap_line10 line10 cell_line10 1
xcell10 vdd vss cell_line10 vcal ramp tap_in10 cal icomp comp10 sample_cell
rtap_line11 line11 cell_line11 1
xcell11 vdd vss cell_line11 vcal ramp tap_in11 cal icomp comp11 sample_cell
rtap_line12 line12 cell_line12 1
xcell12 vdd vss cell_line12 vcal ramp tap_in12 cal icomp comp12 sample_cell
rtap_line13 line13 cell_line13 1
xcell13 vdd vss cell_line13 vcal ramp tap_in13 cal icomp comp13 sample_cell
rtap_line14 line14 cell_line14 1
xcell14 vdd vss cell_line14 vcal ramp tap_in14 cal icomp comp14 sample_cell
rtap_line15 line15 cell_line15 1
xcell15 vdd vss cell_line15 vcal ramp tap_in15 cal icomp comp15 sample_cell

* END DUMMIES
* Switches held open; their comparators stay biased so that both ends see the same load.
xdummy0 vdd vss line_dummy0 vcal ramp vss vss icomp dummy_comp0 sample_cell
cdummy_comp0 dummy_comp0 vss 5f
xdummy1 vdd vss line_dummy1 vcal ramp vss vss icomp dummy_comp1 sample_cell
cdummy_comp1 dummy_comp1 vss 5f

* COMPARATOR BIAS
xreference icomp icomp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 uA in weak inversion, same L as the tails
xdecouple icomp vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
cbias_wire icomp vss 40f $ gate line along the row, estimate

* CALIBRATION REFERENCE
* All 16 cells release onto this bus at once. Without a local reservoir the bus dips while
* the switches open, and at tt the cells convert VCAL 12 mV lower than the same level on
* the line; with it, 2.2 mV higher.
xvcal_decouple vcal vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF

* WIRE LOADS
* Estimates for the buses along the row and the routes from the delay line and to the logic.
cramp_wire ramp vss 40f
cvcal_wire vcal vss 40f
ccal_wire cal vss 40f
rtap_wire0 tap0 tap_in0 50
ctap_wire0 tap_in0 vss 8f
rtap_wire1 tap1 tap_in1 50
ctap_wire1 tap_in1 vss 8f
rtap_wire2 tap2 tap_in2 50
ctap_wire2 tap_in2 vss 8f
rtap_wire3 tap3 tap_in3 50
ctap_wire3 tap_in3 vss 8f
rtap_wire4 tap4 tap_in4 50
ctap_wire4 tap_in4 vss 8f
rtap_wire5 tap5 tap_in5 50
ctap_wire5 tap_in5 vss 8f
rtap_wire6 tap6 tap_in6 50
ctap_wire6 tap_in6 vss 8f
rtap_wire7 tap7 tap_in7 50
ctap_wire7 tap_in7 vss 8f
rtap_wire8 tap8 tap_in8 50
ctap_wire8 tap_in8 vss 8f
rtap_wire9 tap9 tap_in9 50
ctap_wire9 tap_in9 vss 8f
rtap_wire10 tap10 tap_in10 50
ctap_wire10 tap_in10 vss 8f
rtap_wire11 tap11 tap_in11 50
ctap_wire11 tap_in11 vss 8f
rtap_wire12 tap12 tap_in12 50
ctap_wire12 tap_in12 vss 8f
rtap_wire13 tap13 tap_in13 50
ctap_wire13 tap_in13 vss 8f
rtap_wire14 tap14 tap_in14 50
ctap_wire14 tap_in14 vss 8f
rtap_wire15 tap15 tap_in15 50
ctap_wire15 tap_in15 vss 8f
ccomp_load0 comp0 vss 5f $ flop clock pin and wire
ccomp_load1 comp1 vss 5f
ccomp_load2 comp2 vss 5f
ccomp_load3 comp3 vss 5f
ccomp_load4 comp4 vss 5f
ccomp_load5 comp5 vss 5f
ccomp_load6 comp6 vss 5f
ccomp_load7 comp7 vss 5f
ccomp_load8 comp8 vss 5f
ccomp_load9 comp9 vss 5f
ccomp_load10 comp10 vss 5f
ccomp_load11 comp11 vss 5f
ccomp_load12 comp12 vss 5f
ccomp_load13 comp13 vss 5f
ccomp_load14 comp14 vss 5f
ccomp_load15 comp15 vss 5f
.ends array
