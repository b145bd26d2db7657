# The filter bypass opened before the diodes had settled

The start-up switches that short the gate filters opened about 3 us after the core started, as in
the previous bias. The new filtered nodes carry much more capacitance (the floor's 132 long fingers
are 33 pF of gate, vref's filter 20 pF), and the diodes that charge them carry 5 to 20 uA. In
`benches/char/bias_start.sp` at tt the floor was still 25 % low and vref 6 % low 15 us after
start, and the filters would have held that for milliseconds. At ss_hot the DAC reference stayed
7 % low even with the switch closed: its diode sits near 1.05 V, where the NMOS switch with 1.71 V
on its gate hardly conducts.

Fix: the delay cap is 28 by 28 um instead of 14 by 14, so the switches open 7 to 15 us after the
core starts, and the DAC filter's switch has a PMOS half driven from dly. The floor reaches 98 % at
6.2, 8.1 and 5.2 us and vref 99 % at 8.0, 12.3 and 4.9 us at tt, ss_hot and ff_cold, and the
filtered gates then sit within 3 mV of their diodes (the rest is junction leakage at 125 C).
