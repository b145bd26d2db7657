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

The fix is to start from a real operating point, with no `uic`, so the bias, vref and V-to-I are
exactly where they settle. Holding the ring by `.ic` during that operating point worked for the
oscillator core alone (the band sweep still does it), but on the whole deck gmin and source stepping
both failed at tt and ngspice fell back to a transient operating point that ran for over ten minutes.
Without the hold, and with a 1 TΩ shunt on every node (`rshunt`), true gmin stepping finds the point in
about 20 s, and the ring starts from it within the first nanoseconds.
