# Switched-off bank plates drifted for microseconds

A bank unit whose bit is 1 has its switch off, and its bottom plate then had no DC path. The plate
follows the stage through the MIM with nearly the stage's swing, so at its peaks it rises above vdd
and the switch's drain junction conducts a little. That pumps the plate down until the peaks no
longer reach the junction, and with currents of a nanoampere or so this takes microseconds. A lower
plate reverse-biases the junction further, its capacitance falls and the ring runs faster. At tt in
band 15, where every unit is off, plate1_0 fell from 1.72 V to 1.43 V over 3 us and the frequency
rose by 1.1 %, still moving at the end. Bands with open units therefore drifted after a start or a
band change.

## Fix

Every plate now has a keeper, a diode-connected pfet_01v8 of 0.42/0.15 um from vdd. It conducts
only when the plate's low swing falls about a threshold below vdd, so it clamps the trough and the
plate holds a level set by the keeper and the junction together. While the switch is on, the plate
sits at vdd and the keeper carries nothing. The keeper adds a fraction of a femtofarad to the
plate, so the unit still looks switched off at 1 GHz, but the off units' own load is small, and
band 15 runs 1.8 % slower with the keepers than without them in the same extraction.

A weak always-on device to vdd (gate at vss) was considered first. To stay well above the plate's
impedance at 1 GHz it needs about 500 kOhm, which at minimum width takes a channel some 8 um long,
and half of that gate (about 15 fF) would sit on a plate whose own unit is 16 fF. The clamp needs
no bias and no band line, and it is drawn in the switch's own n-well beside it.

In the schematic at tt, band 15 and 1.06 mA, the plates settled at 1.69 V (bit 0) and 1.62 V
(bit 3) with the trough near 1.05 V, against 1.38 V and still falling without keepers. An nfet
follower from vdd, gated by the band bit, held them at 1.64 V and 1.59 V and needs a tap in the
substrate under the bank, so the pfet clamp was kept.

## Check

The ring bench runs band 15 at the floor current for 3 us and prints `plate_drift_pct`, the change
of frequency from the 0.45 us after 0.5 us to the 0.45 us after 2.5 us.

| drawn ring, band 15, floor current | plate_drift_pct at tt | ss_hot | ff_cold |
|---|---|---|---|
| without keepers, diode of 4 fingers at 51 uA | 0.175 | | |
| with keepers, diode of 48 fingers at 612 uA | 0.013 | 0.005 | 0.002 |

The 3 us run is most of the bench's time. On Magic's netlist, a device a finger, the bench took
217.7 CPU-s at tt and 204.7 at ss_hot, and 875.0 at ff_cold, where the step falls below a
picosecond twice a cycle as n1 crosses vgnd and every point takes many more Newton iterations.
That is 21.6 CPU minutes for the three corners, against the ring configuration's share of 5. The
same bench on the merged netlist took 51, 45 and 227 CPU-s.

The keepers hold the plates higher than the pumped-down level, so band 15 runs a little slower than
before. The band edges of the ring bench are compared in the note on the input mirror.
