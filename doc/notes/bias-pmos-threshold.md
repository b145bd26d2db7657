# Kit PMOS need about 1 V of Vsg

The first netlist of the new bias assumed a PMOS threshold near 0.5 V. The kit's standard
`pfet_01v8` reads about 1.05 V at tt (0.91 at ss_hot, 1.15 at ff_cold), so a diode of W/L = 4 at
10 uA sits 1.26 V below vdd, and a long one of W/L = 1 at 10 uA 1.59 V below. Two parts failed at
the first operating point. The PMOS replica that shifts vset down for the vref buffer's input sat
at 9 mV, and the PMOS cascodes, biased from a PMOS diode, left the core's p1 0.24 V and the floor
0.21 V of Vsd, so the core ran at 8.6 uA and the floor at 441 uA.

Fix: the replica, the buffer's input device and every PMOS cascode are `pfet_01v8_lvt` (about 0.45 V
at tt), and pcas sits one standard Vsg below vdd, which leaves 0.3 to 0.4 V across the mirrors
above the cascodes at every corner. The floor itself later became lvt too (see *The floor's
thermal noise*).
