* Purtick ring impulse sensitivity: a reference ring and five kicked copies at each point of the run

.include ${header}
.include ${netlist}
.include ${analog}
.include ${core}
* At the default tolerance a kick's breakpoint stopped the transient with "timestep too small"
* (tt, 113 ns); at 1e-4 it runs through at about the same cost.
.options num_threads=1 method=trap klu reltol=1e-4

Vsupply vdd 0 ${vdd}
Ven en 0 ${vdd}

* copies, each fed the sources' current at its point's lock code
* The stage outputs take every kick slot. The foot and the control node settle slowly, through
* the decoupling cap and the sink's gate, so they take every second and every fourth slot.
${copies}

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
