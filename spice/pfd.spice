* Purtick tristate phase-frequency detector
* Dynamic edge stages: a rising input discharges its b node while the arm node is high, and
* the reset empties both arm nodes until that input falls again. A b node floats only while
* its input is low.

.subckt pfd vdd vss en ref div up upb dn dnb

* ref side
Xaup arm_up ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xaun arm_up rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbup b_up arm_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 as=0.2668 ad=0.2668 ps=2.42 pd=2.42 $ sets the reset pulse, 0.92 um gives 191 ps at tt
Xbun1 b_up ref x_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbun2 x_up arm_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xupn up b_up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xupp up b_up vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xupbn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xupbp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* div side
Xadp arm_dn div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xadn arm_dn rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbdp b_dn arm_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 as=0.2668 ad=0.2668 ps=2.42 pd=2.42
Xbdn1 b_dn div x_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbdn2 x_dn arm_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdnn dn b_dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xdnp dn b_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xdnbn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xdnbp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* reset: rst = (up and dn) or not en, taken from the b nodes to keep the loop short
Xrsp1 rst b_up y1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ series pair, twice the NMOS width
Xrsp2 y1 b_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xrsp3 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrsn1 rst b_up y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrsn2 rst b_dn y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrsn3 y2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* planned wire
Cw_arm_up arm_up vss 1f
Cw_b_up b_up vss 1f
Cw_x_up x_up vss 1f
Cw_arm_dn arm_dn vss 1f
Cw_b_dn b_dn vss 1f
Cw_x_dn x_dn vss 1f
Cw_rst rst vss 3f
Cw_y1 y1 vss 1f
Cw_y2 y2 vss 1f
.ends pfd
