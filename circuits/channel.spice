.include bias.spice
.include delay_line.spice
.include ramp.spice
.include reference.spice
.include array.spice

.subckt channel vdd vss vin vcal vramp0 vctrl trigger arm hold cal ramp_low ramp_ref trim0 trim1 trim2 trim3 trim4
+ ref_on ref_low
+ stopped line_ready comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13
+ comp14 comp15
* BLOCKS
xbias vdd vss vctrl vn vp icomp vbp_ramp vbc_ramp bias
xramp vdd vss vbp_ramp vbc_ramp trim0_b trim1_b trim2_b trim3_b trim4_b ramp_low_b ramp_ref_b vramp0 ramp ramp
xline vdd vss line_in vn vp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 line_end
+ delay_line
xreference vdd vss vcal ref_on_b ref_low_b cal_bus reference
xarray vdd vss vin cal_bus ramp cal_b icomp tap_in0 tap_in1 tap_in2 tap_in3 tap_in4 tap_in5 tap_in6 tap_in7 tap_in8
+ tap_in9 tap_in10 tap_in11 tap_in12 tap_in13 tap_in14 tap_in15 comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 comp15
+ array

* ARMED LATCH
* TRIGGER clocks the flip-flop directly, so the window starts a fixed gate delay after it and only a rising edge
* counts; arm low clears it.
xtie vss vss vdd vdd one nc_low sky130_fd_sc_hd__conb_1
xtrigger trigger vss vss vdd vdd trigger_b sky130_fd_sc_hd__buf_2
xlatch trigger_b one arm_b vss vss vdd vdd stopped sky130_fd_sc_hd__dfrtp_1
xlinein stopped hold_b vss vss vdd vdd line_in sky130_fd_sc_hd__nor2_1
xready line_end vss vss vdd vdd line_ready sky130_fd_sc_hd__buf_1

* LOGIC TO ANALOG
xbarm arm vss vss vdd vdd arm_b sky130_fd_sc_hd__buf_2
xbhold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__buf_2
xbcal cal vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_4                 $ 16 cell drivers and the bus
xblow ramp_low vss vss vdd vdd ramp_low_b sky130_fd_sc_hd__buf_2
xbref ramp_ref vss vss vdd vdd ramp_ref_b sky130_fd_sc_hd__buf_2
xbtrim0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__buf_2
xbtrim1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__buf_2
xbtrim2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__buf_2
xbtrim3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__buf_2
xbtrim4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__buf_2
xbrefon ref_on vss vss vdd vdd ref_on_b sky130_fd_sc_hd__buf_2
xbreflow ref_low vss vss vdd vdd ref_low_b sky130_fd_sc_hd__buf_2

* WIRE LOADS
* control wires about 150 um of met2 from the logic edge to the blocks
carm arm_b vss 20f
chold hold_b vss 20f
clow ramp_low_b vss 20f
cref ramp_ref_b vss 20f
ctrim0 trim0_b vss 20f
ctrim1 trim1_b vss 20f
ctrim2 trim2_b vss 20f
ctrim3 trim3_b vss 20f
ctrim4 trim4_b vss 20f
crefon ref_on_b vss 20f
creflow ref_low_b vss 20f
cline line_in vss 5f
cstopped stopped vss 10f

* TAP ROUTES AND COMPARATOR OUTPUTS
* from the delay line to the array's edge, and from the array to the cell registers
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
.ends
