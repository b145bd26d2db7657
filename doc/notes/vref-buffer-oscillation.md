# The first vref buffer oscillated

vref now carries the return current of R_p and R_d, so it is buffered by a flipped follower: xb1
runs at a fixed current with its source on vref, and xb2 shunts vref from xb1's drain (y). In the
first version y had no load but xb1's drain and a degenerated sink, and vref had xb1's 1.6 pF of
gate capacitance and a MIM cap. Both nodes were high impedance, so the loop had two poles below a
few MHz and a unity-gain frequency near 1 GHz. In the load-step transient of
`benches/char/vref_buffer.sp` vref sat 16 mV below its operating point before the first step, then
swung between 0.79 and 0.96 V and never settled, while the small-signal impedance at the operating
point looked harmless.

Making y the dominant pole with a cap there would have been stable, but the output impedance of
such a loop rises like an inductor (C_y/(gm1 gm2)), and for 66 ohm at 20 MHz C_y had to stay below
0.5 pF while stability asked for five times C_out.

Fix: xry (about 10 kOhm) ties y to xybd, a diode of xb2's unit, so y's pole sits near 200 MHz and the loop
gain is gm1 R_y gm2, about 1/35 ohm. The output cap (xcv, an NMOS of 50 pF in inversion) is the
dominant pole, and its channel resistance adds damping. The impedance is flat up to its peak of
110 to 120 ohm between 40 and 60 MHz, outside the 20 MHz that matters. With 330 uA in xbt and
100 uA in xb1 the worst of the three load states (50 uA drawn, none, 50 uA pushed in) reads 42, 53
and 48 ohm at 20 MHz at tt, ss_hot and ff_cold, and a 50 uA step moves vref by 4.8 to 7.9 mV and
settles without ringing.
