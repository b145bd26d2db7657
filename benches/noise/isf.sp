* Purtick ring impulse sensitivity: a reference ring and four kicked copies in one transient

.include ${header}
.include ${netlist}
.include ${analog}
.include ${core}
* At the default tolerance a kick's breakpoint stopped the transient with "timestep too small"
* (tt, 113 ns); at 1e-4 it runs through at about the same cost.
.options num_threads=1 method=trap klu reltol=1e-4

Vsupply vdd 0 ${vdd}
Ven en 0 ${vdd}
${band_levels}

* copies, each fed the sources' current at the lock code
Ictl_ref vdd ictl_ref ${i_ctl}
Xref vdd 0 ictl_ref band3 band2 band1 band0 en vco_ref ring_copy
Ictl_n1 vdd ictl_n1 ${i_ctl}
Xn1 vdd 0 ictl_n1 band3 band2 band1 band0 en vco_n1 ring_copy
Ictl_n2 vdd ictl_n2 ${i_ctl}
Xn2 vdd 0 ictl_n2 band3 band2 band1 band0 en vco_n2 ring_copy
Ictl_n3 vdd ictl_n3 ${i_ctl}
Xn3 vdd 0 ictl_n3 band3 band2 band1 band0 en vco_n3 ring_copy
Ictl_vgnd vdd ictl_vgnd ${i_ctl}
Xvgnd vdd 0 ictl_vgnd band3 band2 band1 band0 en vco_vgnd ring_copy
Ictl_ictl vdd ictl_ictl ${i_ctl}
Xictl vdd 0 ictl_ictl band3 band2 band1 band0 en vco_ictl ring_copy

* charge kicks
* The stage outputs take every kick slot. The foot and the control node settle slowly, through
* the decoupling cap and the sink's gate, so they take every second and every fourth slot.
Ikick_n1 0 xn1.xring.n1 ${kick_n1}
Ikick_n2 0 xn2.xring.n2 ${kick_n2}
Ikick_n3 0 xn3.xring.n3 ${kick_n3}
Ikick_vgnd 0 xvgnd.xring.vgnd ${kick_vgnd}
Ikick_ictl 0 ictl_ictl ${kick_ictl}

.ic ${start}

.control
set num_threads=1
* Kick breakpoints can fall a femtosecond apart, which nine digits would print alike.
set numdgt=12
tran 1p ${stop} 0 ${max_step}
wrdata ${title}.dat ${record}
quit
.endc
.end
