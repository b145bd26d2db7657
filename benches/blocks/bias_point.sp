* Purtick model bench: operating point of the control-node sources at each table code

.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.options num_threads=1

Vsupply vdd 0 @VDD@

* bias, DAC and V-to-I into a stopped ring's input diode; Vsense reads their current, and a step
* of it gives their output conductance
@CODE_SOURCES@
Xictl vdd 0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ en_n vp ib_cp en ictl_source purtick_ictl
Ven_n en_n 0 0
Vsense ictl_source ictl 0
Vring_en ring_en 0 0
Xring vdd 0 ictl 0 0 0 0 ring_en vco ring

* pfd off and pump idle at the lock trim, vp held at vref; Vib_cp reads the pump's bias current
Ehold vp 0 xictl.vref 0 1
Vib_cp ib_cp ib_cp_pump 0
@TRIM_SOURCES@
Vpfd_en_n pfd_en_n 0 @VDD@
Vref_clk ref_clk 0 0
Vdiv_clk div_clk 0 0
Xdet vdd 0 ref_clk div_clk
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n
+ vp ib_cp_pump late purtick_detectors

.control
set num_threads=1
op
wrdata @TITLE@.dat i(vsense) v(xictl.vref) i(vib_cp)
@CODE_STEPS@
quit
.endc
.end
