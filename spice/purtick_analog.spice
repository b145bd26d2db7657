* Purtick analog top: the ten blocks, their wiring and the drivers for the logic's outputs

* Inverting driver between a logic output and a block pin. The logic side presents every bit
* inverted, so one inverter restores it and the block sees a real gate's edge and impedance.
.subckt logic_driver vdd vss in_n out
XP out in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2:1 to balance edges
XN out in_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Cw_out out vss 2f $ 20 um of route to the block
.ends logic_driver

* Sources of the control node: bias, DAC and V-to-I with their drivers. The settling run of the
* loop bench drives a behavioural ring from this same node.
.subckt purtick_ictl vdd vss
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ en_n vp ib_cp en ictl

* drivers
Xd_code9 vdd vss code_n9 code9 logic_driver
Xd_code8 vdd vss code_n8 code8 logic_driver
Xd_code7 vdd vss code_n7 code7 logic_driver
Xd_code6 vdd vss code_n6 code6 logic_driver
Xd_code5 vdd vss code_n5 code5 logic_driver
Xd_code4 vdd vss code_n4 code4 logic_driver
Xd_code3 vdd vss code_n3 code3 logic_driver
Xd_code2 vdd vss code_n2 code2 logic_driver
Xd_code1 vdd vss code_n1 code1 logic_driver
Xd_code0 vdd vss code_n0 code0 logic_driver
Xd_en vdd vss en_n en logic_driver

* bias and control-node currents
Xbias vdd vss en ib_cp ib_dac ictl vref bias
Xdac vdd vss code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ib_dac ictl dac
Xvtoi vdd vss vp vref ictl vtoi

Cw_vref vref vss 4f $ 40 um bias to V-to-I
Cw_ib_dac ib_dac vss 4f $ 40 um bias to DAC
.ends purtick_ictl

* Oscillator core: the control-node sources and the ring. The loop bench also runs it alone for
* its band sweep and its fit of the ring's tuning curve.
.subckt purtick_oscillator vdd vss
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ band_n3 band_n2 band_n1 band_n0 en_n
+ vp ib_cp en vco

Xictl vdd vss
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ en_n vp ib_cp en ictl purtick_ictl

* band drivers
Xd_band3 vdd vss band_n3 band3 logic_driver
Xd_band2 vdd vss band_n2 band2 logic_driver
Xd_band1 vdd vss band_n1 band1 logic_driver
Xd_band0 vdd vss band_n0 band0 logic_driver

Xring vdd vss ictl band3 band2 band1 band0 en vco ring

Cw_ictl ictl vss 6f $ 60 um joining bias, dac, vtoi and ring
Cw_en en vss 8f $ enable fans out to three blocks
.ends purtick_oscillator

* Phase detectors: the PFD and pump of the proportional path and the bang-bang detector of the
* integral path, with their drivers. The settling run of the loop bench uses it too.
.subckt purtick_detectors vdd vss ref_clk div_clk
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n
+ vp ib_cp late

* drivers
Xd_trim4 vdd vss trim_n4 trim4 logic_driver
Xd_trim3 vdd vss trim_n3 trim3 logic_driver
Xd_trim2 vdd vss trim_n2 trim2 logic_driver
Xd_trim1 vdd vss trim_n1 trim1 logic_driver
Xd_trim0 vdd vss trim_n0 trim0 logic_driver
Xd_pfd_en vdd vss pfd_en_n pfd_en logic_driver

* proportional path
Xpfd vdd vss pfd_en ref_clk div_clk up upb dn dnb pfd
Xcp vdd vss up upb dn dnb vp ib_cp trim4 trim3 trim2 trim1 trim0 cp

* integral path detector
Xbbpd vdd vss div_clk ref_clk late bbpd

Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
.ends purtick_detectors

.subckt purtick_analog vdd vss ref_clk
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ ratio_n4 ratio_n3 ratio_n2 ratio_n1 ratio_n0
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ band_n3 band_n2 band_n1 band_n0
+ pfd_en_n en_n outbuf_en_n
+ div_clk late tap_clk clk_out

* oscillator core
Xoscillator vdd vss
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ band_n3 band_n2 band_n1 band_n0 en_n
+ vp ib_cp en vco purtick_oscillator

* phase detectors and pump
Xdetectors vdd vss ref_clk div_clk
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n
+ vp ib_cp late purtick_detectors

* output buffer's enable, its own so that clk_out starts with lock and not with the ring
Xd_outbuf_en vdd vss outbuf_en_n outbuf_en logic_driver

* ratio drivers
Xd_ratio4 vdd vss ratio_n4 ratio4 logic_driver
Xd_ratio3 vdd vss ratio_n3 ratio3 logic_driver
Xd_ratio2 vdd vss ratio_n2 ratio2 logic_driver
Xd_ratio1 vdd vss ratio_n1 ratio1 logic_driver
Xd_ratio0 vdd vss ratio_n0 ratio0 logic_driver

* loads of the oscillator
Xdivider vdd vss vco ratio4 ratio3 ratio2 ratio1 ratio0 div_clk divider
Xtap vdd vss vco tap_clk tap
Xoutbuf vdd vss vco outbuf_en clk_out outbuf

* top-level wire loads
Cw_vco vco vss 12f $ 120 um from the ring to divider, tap and buffer
Cw_div_clk div_clk vss 10f $ 100 um to pfd, bbpd and the logic
Cw_ref_clk ref_clk vss 10f $ 100 um from the pin to pfd and bbpd
Cw_vp vp vss 3f $ 30 um pump to V-to-I
Cw_ib_cp ib_cp vss 4f $ 40 um bias to pump
Cw_late late vss 5f $ 50 um to the logic
Cw_tap_clk tap_clk vss 5f $ 50 um to the monitor
Cw_outbuf_en outbuf_en vss 3f $ 30 um from its driver
.ends purtick_analog
