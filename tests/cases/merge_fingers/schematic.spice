* the schematic of the finger netlist's cell, whose names the merge takes
.subckt cell vdd vss in en out mid
* pull-down, drawn as four fingers
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstack mid en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp vdd in out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
xcap out mid sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=3
xwide out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xtwin mid out sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xtwin2 mid out sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
.ends cell
