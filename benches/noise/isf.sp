* Purtick ring impulse sensitivity: a reference ring and four kicked copies in one transient

.include ${header}
.include ${netlist}
.include ${analog}
.include ${core}
.options num_threads=1 method=trap

Vsupply vdd 0 ${vdd}
Ven en 0 ${vdd}
${band_levels}

* copies, each fed the sources' current at the lock code
Ictl_ref vdd ictl_ref ${i_ctl}
Xref vdd 0 ictl_ref band_n3 band_n2 band_n1 band_n0 en vco_ref ring_core
Ictl_n1 vdd ictl_n1 ${i_ctl}
Xn1 vdd 0 ictl_n1 band_n3 band_n2 band_n1 band_n0 en vco_n1 ring_core
Ictl_n2 vdd ictl_n2 ${i_ctl}
Xn2 vdd 0 ictl_n2 band_n3 band_n2 band_n1 band_n0 en vco_n2 ring_core
Ictl_n3 vdd ictl_n3 ${i_ctl}
Xn3 vdd 0 ictl_n3 band_n3 band_n2 band_n1 band_n0 en vco_n3 ring_core
Ictl_rails vdd ictl_rails ${i_ctl}
Xrails vdd 0 ictl_rails band_n3 band_n2 band_n1 band_n0 en vco_rails ring_core

* charge kicks
* The stage outputs each take every kick slot. The foot and the control node share the fourth
* copy, alternately, because both respond slowly and with little dependence on the phase.
Ikick_n1 0 xn1.xring.n1 ${kick_n1}
Ikick_n2 0 xn2.xring.n2 ${kick_n2}
Ikick_n3 0 xn3.xring.n3 ${kick_n3}
Ikick_vgnd 0 xrails.xring.vgnd ${kick_vgnd}
Ikick_ictl 0 ictl_rails ${kick_ictl}

.ic ${start}

.control
set num_threads=1
tran 1p ${stop} 0 ${max_step}
wrdata ${title}.dat ${record}
quit
.endc
.end
