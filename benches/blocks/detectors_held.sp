* Purtick model bench: pfd, pump and bang-bang detector, the bias levels held at their operating point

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

* vref and the pump's bias current at their operating point with the DAC at mid code
* The bias, DAC and V-to-I cost four fifths of detectors.sp's time and only hold these two
* levels there. Held, the detector's thresholds and the pfd's reset pulse read the same to the
* printed digit, and the pump's currents within 0.02 % (tt and ff_cold).
Vhold vp 0 @VREF@
Iib_cp ib_cp 0 @IB_CP@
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
