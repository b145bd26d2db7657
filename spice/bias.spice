* Purtick constant-gm bias

.subckt bias vdd vss en ib_cp ib_dac ib_ring vref

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* vref is grounded when off, so the V-to-I that hangs on it turns off as well
xoffr vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* beta multiplier, 10 uA a branch
* M2 is four units over R_s, so gm1 is about 1/R_s.
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=21

* start-up
* The weak pull-up only runs while en is high, so the kick device can't fight the off switch.
xsa st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsb st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsd st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsc pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* sinks for cp and dac
xocp ib_cp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xodac ib_dac nbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* gate filters of the ring floor and the DAC reference
* The core's flicker reaches the control node through both mirrors, and the band from 10 to
* 100 kHz counts as much as the rest, so the corners sit near 500 Hz (0.3 to 1.2 kHz over corners).
* Each resistor is an NMOS in weak inversion at the Vgs of a replica that carries about 40 nA into
* the core's node, tens of megohms. A smaller device lets junction leakage at 125 C move the
* filtered gate.
xrsrc gr pb rs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrsrc2 rs1 pb rs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrsrc3 rs2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrep gr gr pb vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrf pbf gr pb vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcf pbf vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xnsrc grn pb rn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnsrc2 rn1 pb rn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnsrc3 rn2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnrep grn grn nb vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnrf nbf grn nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcfn nbf vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* filter bypass at start-up
* The filters would take milliseconds to follow the core, so switches short them until a cap,
* charged from the core's PMOS gate, crosses the inverter, about 3 us after the core starts.
xbyp pbf fast pb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* The PMOS half passes vdd from pb while en is low, so the floor mirror is fully off.
xbypp pbf dly pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnbyp nbf fast nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdlyp dly pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdlyn dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xfastp fast dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfastn fast dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ring floor, 50 uA
xoring ib_ring pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=10

* mid-supply divider
xrtop vdd vdiv vss sky130_fd_pr__res_high_po w=0.35 l=150
xrbot vdiv vsw vss sky130_fd_pr__res_high_po w=0.35 l=150
xdsw vsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdiv vdiv vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vref shunt regulator
* vref rises, og rises and the shunt sinks more. The PMOS source gives 40 uA, so vref can
* source 20 uA and still leave the shunt conducting.
* Miller compensation with a nulling resistor: the 2.5 uA tail keeps the loop's unity gain
* well below the shunt pole gm/C_vref at the lightest shunt current.
xa1 om vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa2 og vdiv tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa3 om om vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xa4 og om vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xat tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsh vref og vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=3
xsrc vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8
xrz og ogz vss sky130_fd_pr__res_high_po w=1 l=14
xcc ogz vref sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcl vref vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* wire loads
Cw_enb enb vss 2f
Cw_nb nb vss 8f
Cw_pb pb vss 8f
Cw_ns ns vss 1f
Cw_st st vss 1f
Cw_pbf pbf vss 3f
Cw_nbf nbf vss 2f
Cw_gr gr vss 1f
Cw_grn grn vss 1f
Cw_rs1 rs1 vss 1f
Cw_rs2 rs2 vss 1f
Cw_rn1 rn1 vss 1f
Cw_rn2 rn2 vss 1f
Cw_dly dly vss 1f
Cw_fast fast vss 2f
Cw_vdiv vdiv vss 2f
Cw_vsw vsw vss 1f
Cw_om om vss 1f
Cw_og og vss 2f
Cw_ogz ogz vss 1f
Cw_tail tail vss 1f
.ends bias
