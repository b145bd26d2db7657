* Purtick feedback divider, 8 ... 31, four 2/3 cells with range extension

* Positive-edge TSPC flip-flop, qb = not d at the rising clk edge
.subckt divider_tspc vdd vss clk d qb wn=0.42 wp=0.42
XP1 a d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XP2 x clk a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN2 y x b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XN3 b clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN4 qb y c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XN5 c clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
Cw_x x vss 1f
Cw_y y vss 1f
.ends divider_tspc

* 2/3 cell. State (fo, q2) runs 10 -> 01 -> 10, and through 00 once per output cycle
* when both mod_out and p are high. mod_out = mod_in and q2, passed down active low.
.subckt divider_cell vdd vss fin p mb_in mod_out mb_out fo wn=0.42 wp=0.42

* fo flip-flop, fo+ = not (fo or mod_out and p)
XP1 a fo vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XP2 e mod_out a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XP3 e p a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XP4 x fin e vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN1 x fo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN2 x mod_out g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN3 g p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP5 y fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN4 y x b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XN5 b fin vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XP6 fo y vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN6 fo y c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XN7 c fin vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}

* q2 flip-flop, q2b = not fo one input cycle late
Xq2 vdd vss fin fo q2b divider_tspc wn={wn} wp={wp}

* mod_out = not (mb_in or q2b)
XP7 h mb_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP8 mod_out q2b h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN8 mod_out mb_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN9 mod_out q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP9 mb_out mod_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XN10 mb_out mod_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

Cw_x x vss 1f
Cw_y y vss 1f
Cw_q2b q2b vss 1f
.ends divider_cell

.subckt divider vdd vss vco ratio4 ratio3 ratio2 ratio1 ratio0 div_clk

* ratio load on the end-of-cycle pulse
* ld is cell 1's mod_out, high for the last vco cycle of a count. ratio0 needs no latch
* because cell 1 reads it at the end of that same pulse, a full vco cycle before div_clk rises.
XL1n ratio1 ld r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL1p ratio1 ldb r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL2n ratio2 ld r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL2p ratio2 ldb r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL3n ratio3 ld r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL3p ratio3 ldb r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL4n ratio4 ld r4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XL4p ratio4 ldb r4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* cells 1 ... 3
* Cell 1 runs at the full vco rate, so its flip-flops are twice the width of the others.
Xc1 vdd vss vco ratio0 mb2 ld ldb fo1 divider_cell wn=0.84 wp=0.84
Xc2 vdd vss fo1 r1 mb3 mod2 mb2 fo2 divider_cell
Xc3 vdd vss fo2 r2 q2b4 mod3 mb3 fo3 divider_cell

* cell 4, mod_in tied high
* With r4 low the series devices XH1 and XH2 keep both stage-2 nodes precharged, which holds
* the cell in its end-of-cycle state (fo4 = 0, q2 = 1). mod_out of that state is high, so cell 3
* sees mod_in = 1 and the chain divides by 8 ... 15. The hold follows the latched r4, so the cell
* starts counting only at the load pulse, in step with the other three.
XP41 a4 fo4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP42 e4 q24 a4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP43 e4 r3 a4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP44 x4 fo3 e4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN41 x4 fo4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN42 x4 q24 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN43 g4 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP45 y4 fo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN44 y4 x4 b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XH1 b4 r4 b4h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN45 b4h fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP46 fo4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN46 fo4 y4 c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN47 c4 fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XP51 a5 fo4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP52 x5 fo3 a5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN51 x5 fo4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP53 y5 fo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN52 y5 x5 b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XH2 b5 r4 b5h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN53 b5h fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP54 q2b4 y5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN54 q2b4 y5 c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN55 c5 fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XP56 q24 q2b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN56 q24 q2b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* retiming
* div_clk is mod2 three vco cycles late, so it rises one vco cycle after the load pulse ends and
* stays high for two or three vco cycles. The ratio pins may change from then on.
Xrt1 vdd vss vco mb2 rt1 divider_tspc
Xrt2 vdd vss vco rt1 rt2 divider_tspc
Xrt3 vdd vss vco rt2 div_clk divider_tspc wn=1.26 wp=2.52

* wire
Cw_ld ld vss 4f $ 40 um along the latches
Cw_ldb ldb vss 4f
Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_r3 r3 vss 2f
Cw_r4 r4 vss 3f
Cw_fo1 fo1 vss 2f
Cw_fo2 fo2 vss 2f
Cw_fo3 fo3 vss 2f
Cw_fo4 fo4 vss 1f
Cw_mb2 mb2 vss 3f
Cw_mb3 mb3 vss 2f
Cw_mod2 mod2 vss 1f
Cw_mod3 mod3 vss 1f
Cw_q2b4 q2b4 vss 2f
Cw_q24 q24 vss 1f
Cw_x4 x4 vss 1f
Cw_y4 y4 vss 1f
Cw_x5 x5 vss 1f
Cw_y5 y5 vss 1f
Cw_rt1 rt1 vss 1f
Cw_rt2 rt2 vss 1f
.ends divider
