* Purtick proportional V-to-I

.subckt vtoi vdd vss vp vref ictl

* loop filter: R_p of two 20k units, ripple pole 7 MHz at tt (5.3 to 9.7 MHz over corners)
xrp1 vp rpm vss sky130_fd_pr__res_high_po w=1 l=60.4
xrp2 rpm vref vss sky130_fd_pr__res_high_po w=1 l=60.4
xcp vp vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* degeneration
* R_d is two 40k legs from sx, one to vref and one to vss: 20k to vref/2, so the slope is
* 1/(20k) and I0 = vref/(40k), both from the same units as R_p.
xrd1 sx rda vss sky130_fd_pr__res_high_po w=1 l=60.4
xrd2 rda vref vss sky130_fd_pr__res_high_po w=1 l=60.4
xrk1 sx rka vss sky130_fd_pr__res_high_po w=1 l=60.4
xrk2 rka vss vss sky130_fd_pr__res_high_po w=1 l=60.4

* error amplifier holding sx at vp
* lvt pair and a resistor tail, so it still works with vp at 0.55 V and a 1.71 V supply
xa1 am sx tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa2 ag vp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4 ag am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrt tail vss vss sky130_fd_pr__res_high_po w=0.35 l=110
xcc ag vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* off while bias holds vref at vss
* At 0.9 V on vref this weak device leaks tens of nA into ag, a millivolt of offset.
xoff ag vref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* source and output mirror
* lvt and wide: they must pass 45 uA with vp at its top and only 1.71 V of supply
xmo sx ag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=4
xmout ictl ag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=4

* wire loads
Cw_sx sx vss 3f
Cw_ag ag vss 3f
Cw_am am vss 1f
Cw_tail tail vss 1f
Cw_rpm rpm vss 2f
Cw_rda rda vss 2f
Cw_rka rka vss 2f
.ends vtoi
