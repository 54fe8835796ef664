.subckt sample_cell vdd vss line vcal ramp tap cal vbp comp
* SAMPLING SWITCH DRIVER
* Each stage is skewed toward the falling tap edge, which sets the sampling instant.
* The PMOS switch opens one stage before the NMOS, and each dummy closes one stage after
* the switch that it cancels, so the dummies draw their charge from Cs alone.
xtap1n tap_b tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the slow tap
xtap1p tap_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2n tap_bb tap_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap2p tap_bb tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtap3n gate_p tap_bb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap3p gate_p tap_bb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtap4n gate_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NMOS switch gate falls in 17 ps at tt
xtap4p gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtap5n dummy_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap5p dummy_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LINE SWITCH
* The NMOS dummy is 0.4 of the switch rather than half: the line, loaded by the cells still
* tracking, takes more than half of the channel charge. At half width the cells held 12 mV
* high at a 0.1 V input (tt), and the code offset at the ramp start was 18 mV.
xlinen line gate_n hold vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ Ron(0.6 V) under 300 ohm at ss_hot
xlinep line gate_p hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlinedummyn hold dummy_n hold vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xlinedummyp hold gate_n hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half width

* CALIBRATION SWITCH DRIVER
xcal1n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the sampling driver
xcal1p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal2n cal_bb cal_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcal2p cal_bb cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcal3n cal_p cal_bb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcal3p cal_p cal_bb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcal4n cal_n cal_p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcal4p cal_n cal_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcal5n cal_dummy cal_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcal5p cal_dummy cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CALIBRATION SWITCH
* Same size and drive as the line switch, so that both leave the same charge on Cs.
xcaln vcal cal_n hold vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcalp vcal cal_p hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcaldummyn hold cal_dummy hold vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xcaldummyp hold cal_n hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUS RESERVOIR
* All 16 calibration gates open at once, so each one needs its own charge on the bus, as the line gives
* a line switch that opens alone, and its driver its own supply: with the bus's 5 pF at the pin end the
* far cells held VCAL/4 up to 87 mV below the bus, and with the reservoir alone the drivers ran 30 % slow.
xreservoir_left vcal vss sky130_fd_pr__cap_mim_m3_1 w=8.8 l=38   $ 1.0 pF with the right one
xreservoir_right vcal vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=38
xdecap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=68 l=5 ad=19.72 as=19.72 pd=136.58 ps=136.58   $ 2.9 pF under the reservoir

* HOLD CAPACITOR
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 60 fF, top plate on the held node

* CONVERTER
xcomparator vdd vss hold ramp vbp comp comparator
.ends sample_cell
