# Warm start kicked the bias filter

The loop bench starts its full-deck runs from the oscillator core's node voltages at the end of the
band sweep, so that the bias filter and vref need not settle again (about 450 ns from a cold start).
The first try left the supply node out of the preset list. With `uic` ngspice then took vdd as 0 V at
the first point and stepped it to the supply, and the 1.8 pF cap from the ring's bias filter node to vdd
kicked that node to 2.4 V. The ring stalled for 330 ns while the filter recovered.

The fix is to preset `v(vdd)` with the other nodes. The ring then runs from the first nanosecond.
