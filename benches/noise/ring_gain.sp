* Purtick ring frequency and gain at the lock current of each point of the run

.include ${header}
.include ${netlist}
.include ${analog}
.include ${core}
.options num_threads=1 method=trap

Vsupply vdd 0 ${vdd}
Ven en 0 ${vdd}

* each point's band, and its copies fed the sources' current at the lock code and a step either side
${copies}

.ic ${start}

.control
set num_threads=1
tran 1p ${stop} 0 ${max_step}
wrdata ${title}.dat ${record}
quit
.endc
.end
