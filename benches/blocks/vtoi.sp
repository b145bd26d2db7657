* Purtick model bench: V-to-I driven by the pump, ratio from steps of vp, pole and delay from one pulse

.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.options num_threads=1 method=trap

Vsupply vdd 0 @VDD@

* bias, DAC at mid code and V-to-I; Vsense reads the current into a stopped ring's input diode
Vcode_n9 code_n9 0 0
Vcode_n8 code_n8 0 @VDD@
Xictl vdd 0
+ code_n9 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8 code_n8
+ en_n vp ib_cp en ictl_source purtick_ictl
Ven_n en_n 0 0
Vsense ictl_source ictl 0
Vring_en ring_en 0 0
Xring vdd 0 ictl 0 0 0 0 ring_en vco ring
Cw_ictl ictl 0 6f
Cw_en en 0 8f

* pump with its switches driven as the pfd drives them; Vpump reads its output current
@PUMP_SOURCES@
Xd_up vdd 0 up_n up logic_driver
Xd_upb vdd 0 upb_n upb logic_driver
Xd_dn vdd 0 dn_n dn logic_driver
Xd_dnb vdd 0 dnb_n dnb logic_driver
@TRIM_SOURCES@
Xd_trim4 vdd 0 trim_n4 trim4 logic_driver
Xd_trim3 vdd 0 trim_n3 trim3 logic_driver
Xd_trim2 vdd 0 trim_n2 trim2 logic_driver
Xd_trim1 vdd 0 trim_n1 trim1 logic_driver
Xd_trim0 vdd 0 trim_n0 trim0 logic_driver
Xcp vdd 0 up upb dn dnb vp_pump ib_cp trim4 trim3 trim2 trim1 trim0 cp
Vpump vp_pump vp 0
Cw_vp vp_pump 0 3f
Cw_ib_cp ib_cp 0 4f

.control
set num_threads=1
tran 50p @STOP@ 0 @MAX_STEP@
wrdata @TITLE@.dat v(vp) i(vpump) i(vsense)
quit
.endc
.end
