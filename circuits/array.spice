.include comparator.spice
.include sample_cell.spice

.subckt array vdd vss vin vcal ramp cal icomp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
* TERMINATION
* Ten 500 ohm segments in parallel keep the current density near 0.4 mA/um at 0.6 V. They sit at the
* pin, so the met5 line carries only the cells' sampling current.
xterm0 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13   $ 500 ohm each
xterm1 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm2 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm3 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm4 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm5 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm6 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm7 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm8 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xterm9 vin vss vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* CELLS
* Every cell, and each end dummy, straps down from the met5 line (vin) in the same way.
xcell0 vdd vss vin vcal ramp tap0 cal icomp comp0 sample_cell
xcell1 vdd vss vin vcal ramp tap1 cal icomp comp1 sample_cell
xcell2 vdd vss vin vcal ramp tap2 cal icomp comp2 sample_cell
xcell3 vdd vss vin vcal ramp tap3 cal icomp comp3 sample_cell
xcell4 vdd vss vin vcal ramp tap4 cal icomp comp4 sample_cell
xcell5 vdd vss vin vcal ramp tap5 cal icomp comp5 sample_cell
xcell6 vdd vss vin vcal ramp tap6 cal icomp comp6 sample_cell
xcell7 vdd vss vin vcal ramp tap7 cal icomp comp7 sample_cell
xcell8 vdd vss vin vcal ramp tap8 cal icomp comp8 sample_cell
xcell9 vdd vss vin vcal ramp tap9 cal icomp comp9 sample_cell
xcell10 vdd vss vin vcal ramp tap10 cal icomp comp10 sample_cell
xcell11 vdd vss vin vcal ramp tap11 cal icomp comp11 sample_cell
xcell12 vdd vss vin vcal ramp tap12 cal icomp comp12 sample_cell
xcell13 vdd vss vin vcal ramp tap13 cal icomp comp13 sample_cell
xcell14 vdd vss vin vcal ramp tap14 cal icomp comp14 sample_cell
xcell15 vdd vss vin vcal ramp tap15 cal icomp comp15 sample_cell

* END DUMMIES
* Switches held open; their comparators stay biased so that both ends see the same load.
xdummy0 vdd vss vin vcal ramp vss vss icomp dummy_comp0 sample_cell
xdummy1 vdd vss vin vcal ramp vss vss icomp dummy_comp1 sample_cell

* COMPARATOR BIAS
xreference icomp icomp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 uA in weak inversion, same L as the tails
xdecouple icomp vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
.ends array
