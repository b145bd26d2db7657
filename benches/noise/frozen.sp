* Purtick ring noise sources at frozen points of its cycle, at each lock point

.include ${header}
.include ${netlist}
.options num_threads=1 rshunt=1e12

Vsupply vdd 0 ${vdd}
Ven en 0 ${vdd}
* band of the first point
${band_levels}

Xring vdd 0 ictl band3 band2 band1 band0 en vco ring
Cw_vco vco 0 12f

* held nodes
* Each node is held at its sampled voltage through 1 ohm, so a device's noise current into it
* reads as volts across the resistor. The rest of the node's conductance is kilohms.
Vhold_ictl hold_ictl 0 dc 0 ac 1
Rsense_ictl hold_ictl ictl 1
Vhold_n1 hold_n1 0 0
Rsense_n1 hold_n1 xring.n1 1
Vhold_n2 hold_n2 0 0
Rsense_n2 hold_n2 xring.n2 1
Vhold_n3 hold_n3 0 0
Rsense_n3 hold_n3 xring.n3 1
Vhold_vgnd hold_vgnd 0 0
Rsense_vgnd hold_vgnd xring.vgnd 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${points}

* the holds' currents at the last point, the record the runner reads
unset wr_singlescale
unset wr_vecnames
op
wrdata ${title}.dat ${holds}
quit
.endc
.end
