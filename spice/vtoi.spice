* Purtick proportional V-to-I

.subckt vtoi vdd vss vp vref ictl

* loop filter: R_p of two 20k units, twelve in parallel (3.33k)
* ripple pole 6.9 MHz at tt, 5.2 to 9.2 MHz over corners
xrp1 vp rpm vss sky130_fd_pr__res_high_po w=1 l=60.4 m=12 mult=12
xrp2 rpm vref vss sky130_fd_pr__res_high_po w=1 l=60.4 m=12 mult=12
xcp vp vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1 m=12 mult=12

* degeneration
* R_d is two 3.33k legs from sx, one to vref and one to vss: 1.67k to vref/2, so the slope is
* 1/(1.67k) and I0 = vref/(3.33k), both from the same units as R_p.
xrd1 sx rda vss sky130_fd_pr__res_high_po w=1 l=60.4 m=12 mult=12
xrd2 rda vref vss sky130_fd_pr__res_high_po w=1 l=60.4 m=12 mult=12
xrk1 sx rka vss sky130_fd_pr__res_high_po w=1 l=60.4 m=12 mult=12
xrk2 rka vss vss sky130_fd_pr__res_high_po w=1 l=60.4 m=12 mult=12

* error amplifier holding sx at vp
* lvt pair and a resistor tail, so it still works with vp low and a 1.71 V supply. About 140 uA
* of tail moves the mirror gates fast enough, and the pair's noise stays near 3.5 pA/rtHz at ictl.
* Short loads keep the diode's pole near 1 GHz.
xa1 am sx tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=24
xa2 ag vp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=24
xa3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=24
xa4 ag am vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=24
xrt tail vss vss sky130_fd_pr__res_high_po w=1 l=60.4 m=20 mult=20
xcc ag vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mult=4 $ crossover near 60 MHz with 55 degrees at tt

* off while bias holds vref at vss
* At 0.9 V on vref this weak device leaks tens of nA into ag, a millivolt of offset.
xoff ag vref vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* source and output mirror
* L = 3 um: at 4 the devices' own charge lag puts a pole at sx under the loop's crossover, and at
* 2 the flicker and the gain error from xmo's drain conductance both grow.
xmo sx ag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=24
xmout ictl ag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=24

* wire loads
Cw_sx sx vss 10f
Cw_ag ag vss 10f
Cw_am am vss 3f
Cw_tail tail vss 3f
Cw_rpm rpm vss 5f
Cw_rda rda vss 5f
Cw_rka rka vss 5f
.ends vtoi
