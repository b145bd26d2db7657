# vref's noise came from the core through side paths

The first stable vref buffer read 50 to 64 nV/rtHz at 10 kHz and 8 to 10 nV/rtHz at 1 MHz at tt,
against 20 nV/rtHz. Its own devices were not the cause. The core's NMOS pair led at every
frequency, through three paths that bypass the vlof filter:

- xbt, then a mirror of the core's PMOS gate, fed 250 uA of the core's noise into vref, where the
  output impedance turned it into a voltage.
- yb's 10 uA came from the same gate, and yb's noise reaches vref divided only by gm1 R_y.
- The current that sets vset came from the core's gate and flowed into R_v, so vset carried microvolts of the core's flicker, and
  the 60 Hz vlof filter left 30 nV/rtHz of it at 10 kHz.

Fix: xbt, yb's source and the vset current hang on pbf, a filtered copy of the core's PMOS gate
(500 Hz at tt). The floor's filtered gate was tried first, but then vset moved 4 %/V with vdd at
ss_hot (see *The bias followed the supply*). The vlof filter resistor is eight times the others on 20 pF. vref now reads
14, 13 and 19 nV/rtHz at 10 kHz and 3.9 to 6.7 nV/rtHz from 100 kHz to 10 MHz at tt, ss_hot
and ff_cold. At 10 kHz the filter resistor and the replica's sink (xvd) lead, at 1 MHz xb1's own
thermal noise.
