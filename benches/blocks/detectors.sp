* Purtick model bench: pfd, pump and bang-bang detector at the lock point's vp

.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.options num_threads=1 method=trap

Vsupply vdd 0 @VDD@

* reference through the pin's source impedance, divider output through a logic driver
Vref ref_src 0 @REF_PWL@
Rref ref_src ref_clk 100
Vdiv div_n 0 @DIV_N_PWL@
Xd_div vdd 0 div_n div_clk logic_driver

* bias, DAC at mid code and V-to-I, sourcing into a stopped ring's input diode
Vcode_n9 code_n9 0 0
Vcode_n8 code_n8 0 @VDD@
Xictl vdd 0
+ code_n9 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8
+ en_n vp ib_cp en ictl purtick_ictl
Ven_n en_n 0 0
Vring_en ring_en 0 0
Xring vdd 0 ictl 0 0 0 0 ring_en vco ring
Cw_ictl ictl 0 6f
Cw_en en 0 8f

* vp held at vref, as in lock; Vpump reads the pump's output current
Ehold vp 0 xictl.vref 0 1
Vpump vp_pump vp 0

* pfd, pump and detector with their drivers
@TRIM_SOURCES@
Vpfd_en_n pfd_en_n 0 0
Xdet vdd 0 ref_clk div_clk
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n
+ vp_pump ib_cp late purtick_detectors

* wire loads of the top level and the logic's input
Cw_div_clk div_clk 0 10f
Cw_ref_clk ref_clk 0 10f
Cw_vp vp_pump 0 3f
Cw_ib_cp ib_cp 0 4f
Cw_late late 0 5f
Xload_p late_n late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xload_n late_n late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.control
set num_threads=1
tran 5p @STOP@ 0 @MAX_STEP@
wrdata @TITLE@.dat v(ref_clk) v(div_clk) v(late) i(vpump) v(xdet.up) v(xdet.dn)
quit
.endc
.end
