* Purtick output buffer into the 200 fF load outside the cell

.subckt outbuf vdd vss vco en clk_out

* gate, held high while en is low
XP1a g1 vco vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP1b g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN1a g1 vco n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN1b n1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* taper of about five
XP2 g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN2 g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XP3 g3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=2
XN3 g3 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 m=2
XP4 clk_out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=5
XN4 clk_out g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=5

Cw_g1 g1 vss 1f
Cw_g2 g2 vss 1f
Cw_g3 g3 vss 2f $ 20 um to the split output stage
Cw_n1 n1 vss 1f
.ends outbuf
