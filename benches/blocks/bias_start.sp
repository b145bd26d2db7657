* Purtick model bench: the control node's sources from the bias's enable, loaded as in the analog top

.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.options num_threads=1

Vsupply vdd 0 @VDD@

* DAC code between the trim's two codes, 256 and 768, which differ in bit 9 alone; the steps
* tell the floor from the LSB while both settle
@CODE_SOURCES@
Vcode_n9 code_n9 0 dc @VDD@ @CODE_PWL@
Xictl vdd 0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ en_n vp ib_cp en ictl_source purtick_ictl
Vsense ictl_source ictl 0

* The ring is held stopped, so the run takes no steps at its rate. ictl still sees its input diode.
Vring_en ring_en 0 0
Xring vdd 0 ictl 0 0 0 0 ring_en vco ring

* en_n as bias_en's inverter drives it: high for the transient's operating point, then low. Its
* DC value is the enabled bias, which the settled operating points take.
Ven_n en_n 0 dc 0 pwl(0 @VDD@ @EN_AT@ @VDD@ @EN_LOW@ 0)

* pfd off and pump idle at the lock trim, vp shared with the V-to-I as in the top; Vib_cp reads
* the pump's bias current
Vib_cp ib_cp ib_cp_pump 0
@TRIM_SOURCES@
Vpfd_en_n pfd_en_n 0 @VDD@
Vref_clk ref_clk 0 0
Vdiv_clk div_clk 0 0
Xdet vdd 0 ref_clk div_clk
+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n
+ vp ib_cp_pump late purtick_detectors
Cw_vp vp 0 3f
Cw_ib_cp ib_cp 0 4f

.control
set num_threads=1

* settled sources at both codes
op
wrdata @TITLE@_settled_256.dat i(vsense) i(vib_cp)
alter vcode_n9 dc = 0
op
wrdata @TITLE@_settled_768.dat i(vsense) i(vib_cp)

tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @TITLE@.dat i(vsense) i(vib_cp)
quit
.endc
.end
