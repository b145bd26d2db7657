* Purtick integral-path current DAC

.subckt dac vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib_dac ictl

* reference: 10 uA from bias into 500 units, so one unit carries I_lsb = 20 nA
xref ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=500

* dump
* An NMOS diode holds the dump near the ictl level, so a switch's drain moves little when the
* cell is steered and the tail, with its large junction capacitance, holds still.
xdmp dump dump vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26

* binary cells of 2^k units
* Each bit drives its dump switch and, through its own inverter, its ictl switch, so both gates
* swing rail to rail and the matched pair keeps the tail still when the cell is steered.
* All ten bits are binary: two unary top bits would cost seven more devices and only lower
* the carry's mismatch by a factor of 1.4. The upper switches stay small (m up to 8) to keep
* the load on the code lines low.

* bit 9
xinp9 sel9 code9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.7 pd=3.7
xinn9 sel9 code9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xsrc9 tail9 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=512
xon9 ictl sel9 tail9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=8
xdump9 dump code9 tail9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=8
Cw_tail9 tail9 vss 4f
Cw_sel9 sel9 vss 1f

* bit 8
xinp8 sel8 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.7 pd=3.7
xinn8 sel8 code8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xsrc8 tail8 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=256
xon8 ictl sel8 tail8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=4
xdump8 dump code8 tail8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=4
Cw_tail8 tail8 vss 2f
Cw_sel8 sel8 vss 1f

* bit 7
xinp7 sel7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.7 pd=3.7
xinn7 sel7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xsrc7 tail7 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=128
xon7 ictl sel7 tail7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=2
xdump7 dump code7 tail7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=2
Cw_tail7 tail7 vss 2f
Cw_sel7 sel7 vss 1f

* bit 6
xinp6 sel6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn6 sel6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc6 tail6 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=64
xon6 ictl sel6 tail6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump6 dump code6 tail6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail6 tail6 vss 1f
Cw_sel6 sel6 vss 1f

* bit 5
xinp5 sel5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn5 sel5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc5 tail5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=32
xon5 ictl sel5 tail5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump5 dump code5 tail5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail5 tail5 vss 1f
Cw_sel5 sel5 vss 1f

* bit 4
xinp4 sel4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn4 sel4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc4 tail4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=16
xon4 ictl sel4 tail4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump4 dump code4 tail4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail4 tail4 vss 1f
Cw_sel4 sel4 vss 1f

* bit 3
xinp3 sel3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn3 sel3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc3 tail3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=8
xon3 ictl sel3 tail3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump3 dump code3 tail3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail3 tail3 vss 1f
Cw_sel3 sel3 vss 1f

* bit 2
xinp2 sel2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn2 sel2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc2 tail2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=4
xon2 ictl sel2 tail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump2 dump code2 tail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail2 tail2 vss 1f
Cw_sel2 sel2 vss 1f

* bit 1
xinp1 sel1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn1 sel1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc1 tail1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=2
xon1 ictl sel1 tail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump1 dump code1 tail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail1 tail1 vss 1f
Cw_sel1 sel1 vss 1f

* bit 0
xinp0 sel0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinn0 sel0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsrc0 tail0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=1
xon0 ictl sel0 tail0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdump0 dump code0 tail0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
Cw_tail0 tail0 vss 1f
Cw_sel0 sel0 vss 1f

* wire loads
Cw_ib_dac ib_dac vss 10f
Cw_dump dump vss 6f
.ends dac
