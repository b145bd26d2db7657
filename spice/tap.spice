* Purtick monitor tap, vco divided by 16

* Positive-edge TSPC flip-flop, qb = not d at the rising clk edge
.subckt tap_tspc vdd vss clk d qb wn=0.42 wp=0.42
XP1 a d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XP2 x clk a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN2 y x b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XN3 b clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN4 qb y c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XN5 c clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
Cw_x x vss 1f
Cw_y y vss 1f
.ends tap_tspc

.subckt tap vdd vss vco tap_clk

* toggle stages, each clocked by the last one's output
* The first stage runs at the vco rate and gets twice the width.
X1 vdd vss vco d2 d2 tap_tspc wn=0.84 wp=0.84
X2 vdd vss d2 d4 d4 tap_tspc
X3 vdd vss d4 d8 d8 tap_tspc
X4 vdd vss d8 d16 d16 tap_tspc

* output buffer for the route to the monitor
XP tap_clk d16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN tap_clk d16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

Cw_d2 d2 vss 1f
Cw_d4 d4 vss 1f
Cw_d8 d8 vss 1f
Cw_d16 d16 vss 1f
.ends tap
