* Purtick proportional charge pump
* I_p = trim * 0.5 uA, steered between vp and a dummy node so that the sources never switch off

.subckt cp vdd vss up upb dn dnb vp ib_cp trim4 trim3 trim2 trim1 trim0

* reference: the bias sinks 10 uA from this diode, 20 units of 0.5 uA
Xref ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L = 2 um for matching and output resistance

* binary trim legs, summed into the NMOS diode
Xleg4 leg4 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg3 leg3 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg2 leg2 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg1 leg1 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xleg0 leg0 ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsel4 leg4 trim4 vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ carries 8 uA, the rest at most 4 uA
Xsel3 leg3 trim3 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsel2 leg2 trim2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsel1 leg1 trim1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsel0 leg0 trim0 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* 1:1 mirrors to the down source and, through a PMOS diode, to the up source
Xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xncopy vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ drain near 0.53 V against 0.69 V on Xnd
Xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide to keep Vsg low, which sets Xncopy drain
Xpup src_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xndn src_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=2 as=1.74 ad=1.74 ps=12.58 pd=12.58

* steering switches
Xswu vp upb src_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ small switches for little feed-through
Xswub dummy up src_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xswd vp dn src_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xswdb dummy dnb src_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* dummy node held at mid supply, near the vp of a locked loop
* The divider's 40 kohm matches R_p, so a one-sided dummy current moves it as far as it moves vp.
Xrdtop vdd dummy vss sky130_fd_pr__res_high_po w=0.35 l=75
Xrdbot dummy vss vss sky130_fd_pr__res_high_po w=0.35 l=75
Xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* planned wire
Cw_vbn vbn vss 3f
Cw_vbp vbp vss 2f
Cw_src_up src_up vss 1f
Cw_src_dn src_dn vss 1f
Cw_dummy dummy vss 2f
Cw_leg4 leg4 vss 1f
Cw_leg3 leg3 vss 1f
Cw_leg2 leg2 vss 1f
Cw_leg1 leg1 vss 1f
Cw_leg0 leg0 vss 1f
.ends cp
