.subckt delay_stage in out vdd vss vn vp
* FIRST INVERTER
xp1s_0 p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08   $ four replica diodes, so the tap load is driven in time
xp1s_1 p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp1s_2 p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp1s_3 p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp1 mid in p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1s_0 n1 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ four replica nfets
xn1s_1 n1 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1s_2 n1 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1s_3 n1 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* SECOND INVERTER
xp2s_0 p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp2s_1 p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp2s_2 p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp2s_3 p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xp2 out mid p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2s_0 n2 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2s_1 n2 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2s_2 n2 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2s_3 n2 vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends

.subckt delay_line vdd vss in vn vp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ end
x0 in tap0 vdd vss vn vp delay_stage
x1 tap0 tap1 vdd vss vn vp delay_stage
x2 tap1 tap2 vdd vss vn vp delay_stage
x3 tap2 tap3 vdd vss vn vp delay_stage
x4 tap3 tap4 vdd vss vn vp delay_stage
x5 tap4 tap5 vdd vss vn vp delay_stage
x6 tap5 tap6 vdd vss vn vp delay_stage
x7 tap6 tap7 vdd vss vn vp delay_stage
x8 tap7 tap8 vdd vss vn vp delay_stage
x9 tap8 tap9 vdd vss vn vp delay_stage
x10 tap9 tap10 vdd vss vn vp delay_stage
x11 tap10 tap11 vdd vss vn vp delay_stage
x12 tap11 tap12 vdd vss vn vp delay_stage
x13 tap12 tap13 vdd vss vn vp delay_stage
x14 tap13 tap14 vdd vss vn vp delay_stage
x15 tap14 tap15 vdd vss vn vp delay_stage
* DUMMY LOAD STAGE
* Tap 15 sees the same load as every other tap; line-ready is taken after it.
xdummy tap15 end vdd vss vn vp delay_stage
.ends
