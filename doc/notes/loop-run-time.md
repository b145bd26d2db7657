# The whole-loop runs are too slow for CI

A sky130 transistor costs ngspice about 4.4 µs for every Newton iteration on an idle core, and about
twice that when all eight cores are busy. The whole loop is some 400 transistors with their internal
nodes (2,100 equations), and the 20 ps step limit for 50 points a cycle at 0.9 GHz gives about four
iterations a point. One microsecond of the closed loop then takes 8 to 14 minutes of CPU time, so a
closed-loop run at tt took 50 to 55 minutes, and the CI job that judged tt, ss_hot and ff_cold on
whole-loop runs took 102 of its 120 minutes without ff_cold finishing.

The loop bench now judges lock in the two-run form. The settling run keeps bias, DAC, V-to-I, PFD,
pump and detector as transistors, with the co-simulated logic, but the ring is an XSPICE `d_osc`
read at the ring's own input devices and the divider is a counter in the co-simulated logic. Both
are bench fixtures (`benches/ring_events.spice`, `benches/settle_cosim.sv`). The ring's edges are
events, so the analog step follows the reference and pump edges, and 6 µs of closed loop cost about
two CPU minutes at tt. The ring's curve of frequency against V(ictl) is fitted at the same corner
from seven short runs of the oscillator core, and corrected onto the whole deck through the open
run's two counts.

The whole deck still runs three times a case: the open run (0.72 µs, 10 to 11 minutes), and the
probe and confirm runs that check counting, correction and power from the settled code (0.3 µs and
0.5 µs, 4 and 7 minutes). A corner then costs about 25 CPU minutes and tt, with its fractional
case, about 50.

`make loop` keeps the whole transistor loop at tt, integer and fractional, as one run each, and
records its figures in `doc/results/loop_whole_tt.md`.
