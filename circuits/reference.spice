.subckt reference vdd vss vcal ref_on ref_low bus
* DIVIDER
* Four equal units, so that the quarter tap rests on their matching alone. The enable switch sits at the top,
* where its resistance scales the tap by R/(4R + Ron) instead of adding to the lower unit (0.15 % against
* 0.6 %); the search sees the tap's ratio, not its absolute level.
xenable vcal ref_on top vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 25 ohm at ss_hot, 0.55 V
xunit3 top upper vss sky130_fd_pr__res_high_po w=1.41 l=6   $ 1.5 kohm: 92 uA from VCAL, and a 1.1 kohm tap settles the bus within 32 cycles
xunit2 upper middle vss sky130_fd_pr__res_high_po w=1.41 l=6
xunit1 middle quarter vss sky130_fd_pr__res_high_po w=1.41 l=6
xunit0 quarter vss vss sky130_fd_pr__res_high_po w=1.41 l=6

* LEVEL SELECT
xselect_n full_on ref_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_p full_on ref_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUS SWITCHES
* Both levels are under 0.6 V, so NMOS switches pass them; no DC current flows through either once settled.
xfull vcal full_on bus vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 100 ohm at ss_hot
xquarter quarter ref_low bus vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends reference
