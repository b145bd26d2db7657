# A DAC sweep point one LSB short of its solution

`make crossings` read a DNL of 1.18 LSB at code 992 at ff, 1.71 V, 125 °C, with the resistors high
and low alike, where every other crossing read 0.01 to 0.27 LSB. The DAC bench sweeps its code
around the major carries with a DC sweep, each point starting from the one before. The same deck
run by hand read 0.0073 LSB, and so did an operating point at each of codes 991 and 992 on its own,
with or without the sign-off's ngspice settings (`ngbehavior=hsa`, `numdgt=10`). Under those
settings the sweep's point at code 991, reached by a jump of 30 codes, stopped at 238.71 µA where
its solution is 238.43 µA.

The difference is 0.12 % of the current, within ngspice's default reltol of 1e-3. One LSB of a
10-bit DAC is 0.1 % of its full scale, so at the top of the range the default tolerance lets a
point stop a whole LSB away.

Fix: the DAC bench and the DAC characterisation deck run with reltol=1e-6. At tt the row reads as
before (0.274 LSB worst of the ten samples, at sample 7), and the crossing at ff, 1.71 V, 125 °C
reads about 0.008 LSB.
