* Purtick integral-path current DAC, three unary top bits over seven binary bits

.subckt dac vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib_dac ictl

* source unit, one LSB
* Every source is a multiple of one PMOS of 0.84/20 um at about 0.24 uA, in strong inversion
* (gm/I near 5 at tt). Mismatch falls with L at a fixed current, so the unit is as long as the
* gate line's headroom allows: sigma(I)/I is about 0.65 % a unit, 0.11 LSB at a unary carry.
* Each instance gives mult with m, because the kit draws one threshold per instance and scales it
* by 1/sqrt(l*w*mult).

* reference: 83 units on the 20 uA of ib_dac, I_lsb about 240 nA
* The gate line carries over 100 pF of source gates, which places its pole near 100 kHz and
* keeps a switched cell's kick off the other sources. At 1.71 V and -40 C it sits at 0.26 V, the
* least the bias's sink is given.
xref ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=83 mult=83

* dump
* An NMOS diode of the ring's input finger holds the dump near the ictl level, so both switches
* of a cell see the same drain and its tail holds still when it is steered. Seven fingers match
* the ring's density at mid code.
xdmp dump dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=7 mult=7

* thermometer decoder of code9..code7
* Unary cell j is on when code[9:7] >= j. Each cell needs its level (dump gate) and its
* complement (ictl gate), so every gate below is followed by an inverter.

* j = 4: code9 itself
xn4p non4 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn4n non4 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* j = 2: code9 or code8
xn2pa n2a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn2pb non2 code8 n2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn2na non2 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn2nb non2 code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt2p on2 non2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xt2n on2 non2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* j = 6: code9 and code8
xn6pa non6 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn6pb non6 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn6na non6 code9 n6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn6nb n6a code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt6p on6 non6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xt6n on6 non6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* j = 1: (code9 or code8) or code7
xn1pa n1a on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn1pb non1 code7 n1a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn1na non1 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn1nb non1 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt1p on1 non1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xt1n on1 non1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* j = 7: (code9 and code8) and code7
xn7pa non7 on6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn7pb non7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn7na non7 on6 n7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn7nb n7a code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt7p on7 non7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xt7n on7 non7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* j = 3: code9 or (code8 and code7)
xn3pa n3a code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn3pb non3 code8 n3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn3pc non3 code7 n3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn3na non3 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn3nb non3 code8 n3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn3nc n3b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt3p on3 non3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xt3n on3 non3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* j = 5: code9 and (code8 or code7)
xn5pa non5 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn5pb n5a code8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn5pc non5 code7 n5a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn5na non5 code9 n5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn5nb n5b code8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn5nc n5b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt5p on5 non5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xt5n on5 non5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* unary cells of 128 units (30.8 uA)
* The ictl switch takes the complement and the dump switch the level, so both gates swing rail
* to rail and the tail stays at the same level in either state.
xus1 ut1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo1 ictl non1 ut1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud1 dump on1 ut1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xus2 ut2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo2 ictl non2 ut2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud2 dump on2 ut2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xus3 ut3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo3 ictl non3 ut3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud3 dump on3 ut3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xus4 ut4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo4 ictl non4 ut4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud4 dump code9 ut4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xus5 ut5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo5 ictl non5 ut5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud5 dump on5 ut5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xus6 ut6 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo6 ictl non6 ut6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud6 dump on6 ut6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xus7 ut7 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=128 mult=128
xuo7 ictl non7 ut7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xud7 dump on7 ut7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* binary cells of 2^k units
* Each bit drives its dump switch and, through its own inverter, its ictl switch.

* bit 6
xinp6 sel6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn6 sel6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc6 tail6 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=64 mult=64
xon6 ictl sel6 tail6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdump6 dump code6 tail6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bit 5
xinp5 sel5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn5 sel5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc5 tail5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=32 mult=32
xon5 ictl sel5 tail5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdump5 dump code5 tail5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bit 4
xinp4 sel4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn4 sel4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc4 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=16 mult=16
xon4 ictl sel4 tail4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump4 dump code4 tail4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 3
xinp3 sel3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn3 sel3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc3 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=8 mult=8
xon3 ictl sel3 tail3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump3 dump code3 tail3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 2
xinp2 sel2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn2 sel2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc2 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=4 mult=4
xon2 ictl sel2 tail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump2 dump code2 tail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 1
xinp1 sel1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn1 sel1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc1 tail1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=2 mult=2
xon1 ictl sel1 tail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump1 dump code1 tail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bit 0
xinp0 sel0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn0 sel0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc0 tail0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 as=0.24 ad=0.24 ps=2.26 pd=2.26
xon0 ictl sel0 tail0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump0 dump code0 tail0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire loads
* The sources cover about 19,000 um2, so the tails and the gate line run a long way.
Cw_ut1 ut1 vss 6f
Cw_ut2 ut2 vss 6f
Cw_ut3 ut3 vss 6f
Cw_ut4 ut4 vss 6f
Cw_ut5 ut5 vss 6f
Cw_ut6 ut6 vss 6f
Cw_ut7 ut7 vss 6f
Cw_tail6 tail6 vss 4f
Cw_tail5 tail5 vss 3f
Cw_tail4 tail4 vss 2f
Cw_tail3 tail3 vss 1f
Cw_tail2 tail2 vss 1f
Cw_tail1 tail1 vss 1f
Cw_tail0 tail0 vss 1f
Cw_non1 non1 vss 2f
Cw_non2 non2 vss 2f
Cw_non3 non3 vss 2f
Cw_non4 non4 vss 2f
Cw_non5 non5 vss 2f
Cw_non6 non6 vss 2f
Cw_non7 non7 vss 2f
Cw_sel6 sel6 vss 1f
Cw_sel5 sel5 vss 1f
Cw_sel4 sel4 vss 1f
Cw_sel3 sel3 vss 1f
Cw_sel2 sel2 vss 1f
Cw_sel1 sel1 vss 1f
Cw_sel0 sel0 vss 1f
Cw_ib_dac ib_dac vss 40f
Cw_dump dump vss 20f
.ends dac
