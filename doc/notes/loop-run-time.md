# The whole-loop runs are slow, and ff_cold's operating point is slower

A sky130 transistor costs ngspice about 4.4 µs for every Newton iteration on an idle core, and about
twice that when all eight cores are busy. The whole loop is some 400 transistors with their internal
nodes (2,100 equations), and the 20 ps step limit for 50 points a cycle at 0.9 GHz gives about four
iterations a point. One microsecond of the closed loop then takes 8 to 14 minutes of CPU time, so the
closed-loop run at tt (3 µs after closure) takes 30 to 50 minutes, and the loop bench at one corner
nearly an hour when the other benches run beside it. The bench's limit is 90 minutes, which leaves the tt run (75 minutes in the CI job) some margin and keeps the whole CI job under two hours.

At ff_cold, gmin and source stepping both fail on the operating point of the whole deck, and ngspice
falls back to a transient operating point, which adds more than ten minutes before the ring runs. The
integer case at ff_cold has not yet finished within the bench's limit, so `loop_lock_corners` stays on
the pending list for that corner. ss_hot locked in a development run (30 ppm, 36 ps, the code moving
0.19 LSB over the judged 2 µs).

The architecture allows two runs in place of one where a corner's run takes over 30 minutes: a settling
run with a behavioural oscillator and dividers fitted to their benches, and ten reference cycles on
transistors alone. That path is not built yet.
