# V-to-I output pair ran out of gate drive

The first V-to-I used standard `pfet_01v8` devices of 8/2 for the source and the output mirror.
Its slope was right below vp = vref, but above it the transfer went flat: the measured slope over
±0.3 V was 1/(37.8 kΩ) instead of 1/(20 kΩ), and the error amplifier's output sat at its floor
(0.36 V, just above the tail node).

The cause is the standard PMOS threshold in this kit, close to 1 V at L = 1 µm and 27 °C. An 8/2
device needs more than 1.4 V of gate drive for 38 µA, which the amplifier can't give.

We moved both devices to `pfet_01v8_lvt`, 40/2 (m = 4 of 10/2), and the amplifier's mirror load to
lvt as well, so the diode node stays above the tail at the top of the vp range. The effective ratio
R_p/R_d is now 2.05 to 2.06 at all three corners and the linearity error over ±0.3 V is below 1 %.
