* the finger netlist with a capacitor that lost its value
.subckt cell vdd vss in en out mid
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 mid en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 out en mid vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 out en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X9 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.15
X10 out mid sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X11 out mid sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X12 mid out sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X13 out mid sky130_fd_pr__cap_mim_m3_1 l=4 w=2.7
Cw0 out vss 1.5e-15
Cw1 mid vdd
Cw2 in en 3.1e-17
.ends cell
