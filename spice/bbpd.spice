* Purtick bang-bang phase detector
* late = 1 when ref is already high at the rising div edge

.subckt bbpd vdd vss div ref late

* matched input buffers
* Both inputs see one identical inverter. The ref side is a stage longer and its middle
* stage is weak, so that refd and refb cross late enough to meet the latch's sampling
* instant, which falls some 90 ps after clk. This keeps the flip near zero skew at every
* corner, because both delays scale with gate delay.
Xdiv1n divb div vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xdiv1p divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xdiv2n clk divb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xdiv2p clk divb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ drives the tail and four precharge gates
Xref1n ref1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xref1p ref1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xref2n refd ref1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xref2p refd ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.76 l=0.15 as=0.2204 ad=0.2204 ps=2.1 pd=2.1 $ trims the offset, about 9 ps per 0.1 um
Xref3n refb refd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xref3p refb refd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* StrongARM latch
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xin1 p1 refd tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide enough that mismatch stays near 3 ps rms
Xin2 p2 refb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlatn1 o1 o2 p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlatn2 o2 o1 p2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlatp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlatp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpre1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xpre2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xpre3 p1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xpre4 p2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SR latch behind inverters
* The inverters give o1 and o2 equal loads whatever late holds, because a NAND latch read
* straight from o1 and o2 loads them by its state and left a 3.5 ps memory of the last decision.
Xsetn set o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsetp set o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xrstn rst o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrstp rst o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xq1n late rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xq2n late lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xq1p q1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xq2p late lateb q1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ series PMOS of the NOR, sized for a 320 ps div-to-late edge
Xqb1n lateb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xqb2n lateb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xqb1p qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xqb2p lateb late qb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* planned wire
Cw_divb divb vss 1f
Cw_clk clk vss 2f
Cw_ref1 ref1 vss 1f
Cw_refb refb vss 1.5f
Cw_refd refd vss 1.5f
Cw_tail tail vss 1f
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f
Cw_o1 o1 vss 1.5f
Cw_o2 o2 vss 1.5f
Cw_lateb lateb vss 1f
Cw_set set vss 1f
Cw_rst rst vss 1f
Cw_q1 q1 vss 1f
Cw_qb1 qb1 vss 1f
.ends bbpd
