.subckt reference vdd vss vcal ref_on ref_low bus
* DIVIDER
* Four equal units, so that the quarter tap rests on their matching alone. The enable switch sits at the top,
* where its resistance scales the tap by R/(4R + Ron) instead of adding to the lower unit (0.15 % against
* 0.6 %); the search sees the tap's ratio, not its absolute level.
xenable vcal ref_on top vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 12 ohm at ss_hot, 0.55 V
xunit3 top upper vss sky130_fd_pr__res_high_po w=2.85 l=3   $ 0.4 kohm: the tap settles the cells' 20 pF of reservoir within 32 cycles at ss_hot
xunit2 upper middle vss sky130_fd_pr__res_high_po w=2.85 l=3
xunit1 middle quarter vss sky130_fd_pr__res_high_po w=2.85 l=3
xunit0 quarter vss vss sky130_fd_pr__res_high_po w=2.85 l=3

* LEVEL SELECT
xselect_n full_on ref_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_p full_on ref_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUS SWITCHES
* Both levels are under 0.6 V, so NMOS switches pass them; no DC current flows through either once settled.
xfull vcal full_on bus vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 50 ohm at ss_hot
xquarter quarter ref_low bus vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends reference
