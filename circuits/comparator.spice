.subckt comparator vdd vss sig ramp vbp out
* INPUT PAIR
xtail cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 1.5x the 4 uA reference, weak inversion
xsig d1 sig cs cs sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.4 um2: ramp load step at firing near 6 fF
xramp d2 ramp cs cs sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ well on the source for headroom

* FOLDED CASCODE
* The pair drains are folded down to about 0.35 V: at ff_hot the pair source sits near 0.55 V
* at a 0.1 V input, below the gate voltage that a diode-connected NMOS load would need.
xsink1 d1 fold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, low gm against the pair
xsink2 d2 fold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode1 first vbc d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode2 fold vbc d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Resistors feed the folding nodes. Each must carry half the tail at ss_cold, so that the
* ramp-side drain never rises before firing; a PMOS source from vbp at that current would
* add more offset than the pair. The resistor at the first output also holds that stage's
* gain near 8, so the output never rests far from its trip level and follows a slow ramp.
xtop1 vdd first vss sky130_fd_pr__res_high_po w=0.35 l=220 $ about 220 kohm
xtop2 vdd fold vss sky130_fd_pr__res_high_po w=0.35 l=220

* CASCODE BIAS
xcascodebias_source vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 uA
xcascodebias vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.68 ps=1.68 $ sinks 60 mV or more over saturation, pair 0.2 V at ff_hot

* SECOND STAGE
* The load current comes from a replica of the gain device whose gate sits on the folding
* node, so the stage trips where the first output crosses that node at every corner.
xgain second first vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=2.38 ps=2.38
xreplica mirror fold vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=2.38 ps=2.38
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload second mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTER
xinvn out second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp out second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
