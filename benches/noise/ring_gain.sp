* Purtick ring frequency and gain at the lock current

.include ${header}
.include ${netlist}
.include ${analog}
.include ${core}
.options num_threads=1 method=trap

Vsupply vdd 0 ${vdd}
Ven en 0 ${vdd}
${band_levels}

* the sources' current at the lock code, and a step either side of it
Ictl_low vdd ictl_low ${i_low}
Xlow vdd 0 ictl_low band_n3 band_n2 band_n1 band_n0 en vco_low ring_core
Ictl_mid vdd ictl_mid ${i_mid}
Xmid vdd 0 ictl_mid band_n3 band_n2 band_n1 band_n0 en vco_mid ring_core
Ictl_high vdd ictl_high ${i_high}
Xhigh vdd 0 ictl_high band_n3 band_n2 band_n1 band_n0 en vco_high ring_core

.ic ${start}

.control
set num_threads=1
tran 1p ${stop} 0 ${max_step}
wrdata ${title}.dat v(vco_low) v(vco_mid) v(vco_high)
quit
.endc
.end
