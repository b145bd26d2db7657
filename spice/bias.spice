* Purtick constant-gm bias

.subckt bias vdd vss en ib_cp ib_dac ib_ring vref

* enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xofff pr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffd nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoffv vlo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* vref is grounded when off, so the V-to-I that hangs on it turns off as well
xoffr vref enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* beta multiplier, 10 uA a branch
* M2 is four units over R_s, so gm1 is about 1/R_s. The cascodes hold the drains of n2 and p1,
* the only core devices whose Vds would follow vdd, so the current stays put with the supply.
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 nd2 nb ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xnc2 pb ncas nd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xp1 pd1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xpc1 nb pcas pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=19.4

* cascode gates, 5 uA each
* A standard PMOS needs about 1 V of Vsg here, so every PMOS cascode is lvt and pcas sits one
* standard Vsg below vdd, which leaves the mirrors above the cascodes 0.3 to 0.4 V. ncas2 sits
* 0.35 to 0.5 V above ncas for the degenerated DAC mirrors, and pcasr 0.1 to 0.17 V below pcas
* for the floor, whose lvt units need 0.4 V.
xcn pcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcnc ncas pcas pcn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcn2 pcn2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcn2c ncas2 pcas pcn2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcn2d ncas2 ncas2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcp pcc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcpc pcas ncas pcc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcr pcrc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcrc pcasr ncas pcrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcrd pcasr pcasr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* start-up
* The weak pull-up only runs while en is high, so the kick device can't fight the off switch.
* pcas is kicked too: its diode takes its current from nb, which stays low until pcas is.
xsa st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsb st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsd st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsc pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsc2 pcas st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* pump reference sink
xocp ib_cp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* DAC reference diode, 20 uA
* Long units for flicker, and 0.22 V of degeneration: the DAC multiplies this sink's noise by
* its code, and the resistor's 4kT/R is below the transistor's own. The sinks copy it from a
* filtered gate.
xdf dfc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xdfc nd pcas dfc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xddc nd ncas2 ddc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xdd ddc nd dds vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=2
xrdd dds vss vss sky130_fd_pr__res_high_po w=1 l=34

* floor reference diode, 20 uA
xff ffc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xffc pr ncas ffc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xfdc pr pcasf fdc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=2
xfd fdc pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=2

* gate filters of the floor, the DAC reference and vref
* The core's flicker reaches the control node through the mirrors, so the corners sit between
* 20 Hz and 1 kHz. Each resistor is an NMOS in weak inversion at the Vgs of a replica that
* carries about 40 nA into the diode's node, tens of megohms. A smaller device lets junction
* leakage at 125 C move the filtered gate.
xrsrc gr pb rs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrsrc2 rs1 pb rs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrsrc3 rs2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrep gr gr pr vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrf prf gr pr vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcf prf vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xnsrc grn pb rn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnsrc2 rn1 pb rn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnsrc3 rn2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnrep grn grn nd vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnrf ndf grn nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcfn ndf vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* vref's filter is eight times the others' resistance on 20 pF, so its own noise at 10 kHz
* stays near 10 nV/rtHz
xvsrc grv pb rv1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xvsrc2 rv1 pb rv2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xvsrc3 rv2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xvrep grv grv vlo vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xvrf vlof grv vlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcfv vlof vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* vref's level current comes from a filtered copy of the core's PMOS gate: R_v turns its
* noise into vset's, and the vlof filter alone left 30 nV/rtHz of it at 10 kHz.
xbsrc grb pb rb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbsrc2 rb1 pb rb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbsrc3 rb2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbrep grb grb pb vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbrf pbf grb pb vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcfb pbf vdd sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* The floor's cascode gate is filtered too: the floor's gds turns the core's noise on pcas
* into a few pA/rtHz.
xpsrc grp pb rp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpsrc2 rp1 pb rp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpsrc3 rp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xprep grp grp pcasr vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=7 as=2.32 ad=2.32 ps=16.58 pd=16.58
xprf pcasf grp pcasr vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcfp pcasf vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* filter bypass at start-up
* The filters would take milliseconds to follow the core, so switches short them until a cap,
* charged from the core's PMOS gate, crosses the inverter, 7 to 18 us after the core starts.
* The diodes carry 40 pF of gates and caps while shorted, and a shorter delay left the floor
* 25 % low for milliseconds. The PMOS halves take slow, the inverted fast, so that they stay
* fully on until the switches open; on the slowly rising dly they turned off early.
xbyp prf fast pr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* The PMOS half passes vdd from pr while en is low, so the floor mirror is fully off.
xbypp prf slow pr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnbyp ndf fast nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* nd sits at 0.95 to 1.05 V, where the NMOS hardly conducts and a standard PMOS at ss, -40 C
* neither, so this half is lvt
xnbypp ndf slow nd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbbyp pbf fast pb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xbbypp pbf slow pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpbyp pcasf fast pcasr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xvbyp vlof fast vlo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdlyp dly pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdlyn dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xfastp fast dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfastn fast dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslowp slow fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslown slow fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* DAC reference sink, 20 uA
xodac ib_dac ncas2 odc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xodacm odc ndf ods vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=2
xrod ods vss vss sky130_fd_pr__res_high_po w=1 l=34

* ring floor, 600 uA
* 33 long lvt units of the floor diode, cascoded so the floor holds with vdd; within 1 % up to
* V(ictl) = vdd - 0.63 V at ss_hot. They run at gm/I near 5 where a standard PMOS would run near
* 7 with the same headroom, which cuts the floor's thermal noise by a fifth, and they keep pr high
* enough for its cascoded feed.
xoring orc prf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=66
xoringc ib_ring pcasf orc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=66

* vref level, (20 - 5) uA into 60 kOhm
* The replica PMOS drops vlo one Vsg below vset, and the buffer's input device, twenty replicas
* at twenty times the current, lifts it back, so vref sits at vset over corners. Both currents
* come from the core, so their difference follows the supply as little as the core does.
xvi vic pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xvic vset pcas vic vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=4
xrv vset vss vss sky130_fd_pr__res_high_po w=0.35 l=58
xvr vlo vlo vset vset sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xvd vlo nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* vref buffer, a flipped follower
* xb1 runs at a fixed 100 uA, so vref is its gate plus one Vsg, and xb2 shunts whatever the load
* leaves over from the 330 uA of xbt. The loop's gain is gm1*R_y*gm2, about 1/35 ohm. y is held
* low by xry to a replica of xb2's gate, so the loop's second pole (y) sits near 200 MHz and the
* output cap is the dominant pole: the impedance stays flat instead of rising with frequency.
* xbt and yb's source hang on pbf, the filtered copy of the core's gate: on the core's gate
* itself their noise, times the output impedance, led vref's noise.
xbt btc pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=66
xbtc vref pcas btc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=66
xb1 y vlof vref vref sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 m=20
xbs y ndf bss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=10
xrbs bss vss vss sky130_fd_pr__res_high_po w=5 l=34
xb2 vref y vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=5
xry y yb vss sky130_fd_pr__res_high_po w=1 l=26
xyb ybc pbf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xybc yb pcas ybc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2
xybd yb yb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
* output cap, an NMOS in inversion at vref: four times the density of MIM, and its channel
* resistance damps the loop
xcv vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=60

* wire loads
Cw_enb enb vss 2f
Cw_nb nb vss 8f
Cw_pb pb vss 8f
Cw_ns ns vss 1f
Cw_nd2 nd2 vss 1f
Cw_pd1 pd1 vss 1f
Cw_ncas ncas vss 6f
Cw_pcas pcas vss 6f
Cw_pcn pcn vss 1f
Cw_pcc pcc vss 1f
Cw_pcrc pcrc vss 1f
Cw_pcasr pcasr vss 4f
Cw_pcn2 pcn2 vss 1f
Cw_ncas2 ncas2 vss 4f
Cw_dds dds vss 1f
Cw_ods ods vss 1f
Cw_bss bss vss 1f
Cw_pcasf pcasf vss 3f
Cw_pbf pbf vss 2f
Cw_grb grb vss 1f
Cw_rb1 rb1 vss 1f
Cw_rb2 rb2 vss 1f
Cw_grp grp vss 1f
Cw_rp1 rp1 vss 1f
Cw_rp2 rp2 vss 1f
Cw_st st vss 1f
Cw_dfc dfc vss 1f
Cw_nd nd vss 2f
Cw_ddc ddc vss 1f
Cw_fdc fdc vss 1f
Cw_ffc ffc vss 1f
Cw_pr pr vss 2f
Cw_prf prf vss 3f
Cw_ndf ndf vss 3f
Cw_vlof vlof vss 3f
Cw_gr gr vss 1f
Cw_grn grn vss 1f
Cw_grv grv vss 1f
Cw_rs1 rs1 vss 1f
Cw_rs2 rs2 vss 1f
Cw_rn1 rn1 vss 1f
Cw_rn2 rn2 vss 1f
Cw_rv1 rv1 vss 1f
Cw_rv2 rv2 vss 1f
Cw_dly dly vss 1f
Cw_fast fast vss 2f
Cw_slow slow vss 2f
Cw_odc odc vss 1f
Cw_orc orc vss 4f
Cw_vic vic vss 1f
Cw_vset vset vss 2f
Cw_vlo vlo vss 2f
Cw_btc btc vss 1f
Cw_y y vss 2f
Cw_yb yb vss 1f
Cw_ybc ybc vss 1f
.ends bias
