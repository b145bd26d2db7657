# Vco bench counted while the control node was still recovering

Reworked for speed, the vco bench was first rerun with its record saved, to see how soon the ring
settles after it is released. It did not settle within the 20 ns that the bench waited. At tt in
band 15 at code 1023 the period rose from 450 ps at 20 ns to 497 ps at 80 ns, and in band 0 at
code 0 from 1850 to 1941 ps. Counted from 20 ns, the schematic ring read 2.159 GHz and 0.540 GHz
against 2.012 and 0.515 GHz once settled, and the drawn ring read 1.942 and 0.494 GHz against
1.805 and 0.472 GHz.

## Cause

The ring is held while the operating point is found, and no stage conducts then, so the sink
pulls vgnd to 0 V. On release vgnd jumps to about 0.52 V and couples into ictl through the sink's
gate-drain capacitance, which is large while the sink is in triode. The bench drives ictl from
the bias, DAC and V-to-I, so only the input diode pulls it back. Since both input devices went to
L = 4 um the node carries some 10 pF of gate, and it recovers with a time constant near 20 ns
rather than the 2 to 3 ns for which the 20 ns wait was chosen (*Ring bench counted before the
control node had settled*). A count from 20 ns then read 5 to 8 % fast.

## Fix

The bench now holds vgnd as well while the operating point is found, through a switch that opens
1 ps into the run, at the level that the band above measured at the same code. vgnd sits about
60 mV higher at code 0 than at code 1023 and moves by a few millivolts from band to band. A first
pass through band 15 finds the two levels. The sink stays in saturation, ictl is hardly kicked,
and the count starts 5 ns after release.

On the drawn ring at tt, a count from 5 ns lies within 0.23 % of one from 60 ns in every band
and at both codes (0.14 % from 10 ns, 0.07 % from 40 ns). The figures from 5 ns and from 60 ns
are f_low 0.4730 and 0.4721 GHz, f_high 1.8040 and 1.8051 GHz, and a least overlap of 40.2 and
40.0 %. The slower drift of the floating bank plates (*Ring bench counted before the control
node had settled*) is not waited for, as before.

The ring bench (`benches/ring.sp`) starts the same way and also counts from 20 ns. Its ictl comes
from ideal current sources, so it has the same slow recovery. It has not been rerun.
