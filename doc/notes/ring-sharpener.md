# Single sharpener failed at the top of ff_cold

The first sharpener was one inverter on n3. At ff_cold in band 15 (2.35 GHz) its output peaked at
0.9 V, so the vco bench found no crossing of vdd/2 in bands 15 and 14.

Two things add up there. The ring nodes swing from vgnd (0.63 V at ff_cold) to vdd, so the
sharpener's NMOS never turns fully off, and its PMOS alone had to charge the receivers' 19 um of gates
and 12 fF of wire in less than half a period.

Fix: two inverters from n2. The first is small and ratioed for the raised low level, and the second
swings rail to rail and drives the load. n2 rests low when the ring is disabled, so vco still rests
low.
