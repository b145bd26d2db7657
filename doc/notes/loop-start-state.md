# The loop runs started from a state that was still settling

The first loop runs started with `uic` from the oscillator core's node voltages at the end of the band
sweep, to skip the 450 ns that the bias filter and vref take from a cold start. Two things went wrong.

The supply node was left out of the preset list at first. ngspice took vdd as 0 V at the first point
and stepped it to the supply, and the 1.8 pF cap from the ring's bias filter node to vdd kicked that
node to 2.4 V. The ring stalled for 330 ns.

With vdd preset the ring ran at once, but the closed loop at tt still drifted 24 DAC codes away from its
open-loop preset and the phase figure was void. A run of the oscillator core alone at a fixed code showed
the frequency rising from 860 to 902 MHz over 1.1 µs. Under `uic` every device's internal nodes start at
zero, and the charge they draw in the first picoseconds pulled the bias filter node (100 kΩ, 1.9 pF)
from 0.628 to 0.47 V. It then recovered with a time constant of about 260 ns, and the ring current
followed. The open-loop trim counts were taken on that slope, so the preset was wrong, and the integral
path spent the whole run tracking the drift.

The fix is to start from a real operating point. The ring is held by `.ic` on its three nodes (n1 against
its input) and the run has no `uic`, so the bias, vref and V-to-I are exactly at their operating point and
the ring starts at once when released. The band sweep needs no warm-up either.
