* Purtick ring oscillator with its band bank

.subckt ring vdd vss ictl band3 band2 band1 band0 en vco

* control current
* The ring is fed from its foot. The sink takes 34/48 of I_ctl from vgnd and the decoupling cap
* averages it, so the stages must draw exactly that current and the frequency follows I_ctl
* closely. The diode's noise current reaches the stages times that ratio, so the diode is the larger
* device and I_ctl is about 1 mA at the lock point. Both are 4 um long, because flicker falls with L
* squared at a given current. The diode keeps the old current density, so V(ictl) is still about
* 0.82 V at tt.
xdiode ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=48 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsink vgnd ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=34 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdecap vgnd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stages at minimum length
* At 0.3 um the PMOS threshold is 0.25 V higher and the bare ring tops out at 1.55 GHz at ss_hot.
* The input diode and the sink set the current, so their long channels carry the flicker that matters.

* stage 1, gated by en
* en = 0 opens the foot of this stage and pulls n1 high, so n2 rests low and vco low.
xp1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn1 n1 n3 foot1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xen foot1 en vgnd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xhold n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* stages 2 and 3
* PMOS four times the NMOS: the stages then switch with the least swing, which leaves the sink
* its headroom at 1.71 V
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn2 n2 n1 vgnd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn3 n3 n2 vgnd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* band bank, binary units of 16 fF on every stage
* A bit at 0 turns its PMOS on and ties the bottom plate to vdd. Off, the plate follows the stage
* through the MIM and only the switch's drain junction loads it.
xc1_3 n1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=8
xc1_2 n1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=4
xc1_1 n1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=2
xc1_0 n1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xs1_3 plate1_3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1_2 plate1_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1_1 plate1_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1_0 plate1_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

xc2_3 n2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=8
xc2_2 n2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=4
xc2_1 n2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=2
xc2_0 n2 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xs2_3 plate2_3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2_2 plate2_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2_1 plate2_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2_0 plate2_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

xc3_3 n3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=8
xc3_2 n3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=4
xc3_1 n3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 m=2
xc3_0 n3 plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xs3_3 plate3_3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3_2 plate3_2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3_1 plate3_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3_0 plate3_0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* plate keepers
* A switched-off plate had no DC path, and the ring pumped it down through the switch's drain
* junction for microseconds. Each plate has a small diode-connected PMOS to vdd, which clamps the
* plate's low swing about a threshold below vdd (near 1.05 V at tt), so the plate holds its level.
* The keeper is off while its switch holds the plate at vdd. With its wiring it slows band 15 by
* about 2 %, because the off units' own load is small.
xk1_3 plate1_3 plate1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk1_2 plate1_2 plate1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk1_1 plate1_1 plate1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk1_0 plate1_0 plate1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk2_3 plate2_3 plate2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk2_2 plate2_2 plate2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk2_1 plate2_1 plate2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk2_0 plate2_0 plate2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk3_3 plate3_3 plate3_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk3_2 plate3_2 plate3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk3_1 plate3_1 plate3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk3_0 plate3_0 plate3_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* sharpener
* Two inverters from n2, which rests low when disabled. The first is ratioed for n2's raised low
* level (vgnd, 0.4 to 0.65 V) and the second drives the divider, tap and outbuf at full swing.
xsh1p sharp n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsh1n sharp n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsh2p vco sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsh2n vco sharp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends ring
