# The bias core's flicker reached the control node

The first jitter estimate at tt (band 8, DAC code 373) put 87 ps rms of the loop's jitter on the
bias, against 3 ps for the bias, pump, V-to-I and DAC together. Like every random jitter figure of
the project it is an estimate from simulated sensitivities and device noise. The floor's 50 µA is
mirrored five times from the constant-gm core, and its gate filter (106 kΩ of res_high_po and 1.8
pF) had its corner at 0.83 MHz. The core's flicker, its NMOS pair first, passed below that corner,
and the filter resistor's own thermal noise added to it: 26 pA/√Hz into the control node at 1 MHz
and 540 pA/√Hz at 1 kHz. The DAC's 10 µA reference, mirrored from the core's NMOS gate without any
filter, carried the same noise in proportion to the code.

A larger RC does not help, because with flicker the band from 10 to 100 kHz carries as much jitter
as the decade above it. The corner has to sit well below 10 kHz, some hundreds of hertz, and a
filter that slow needs a bypass at start-up so that band search sees a settled floor.

Two MOS resistors failed first, in scratch decks that are not kept. A pair of back-to-back PMOS
diodes let the filter node float to vdd at all three corners, and a single 0.42/8 PMOS with its
gate at vss left it 0.1 V above the core's gate at tt (a floor of 15 µA). In both the devices'
junction leakage to the well, about 1 pA, outweighed their conduction.

Fix: each filter resistor is an NMOS in weak inversion whose Vgs comes from a replica with its
source on the core's node, fed about 40 nA through three long PMOS in series. That gives 18 to
100 MΩ with a defined DC point, and corners of 0.5, 0.3 and 1.2 kHz at tt, ss_hot and ff_cold. The floor's gate (pbf, 7.2 pF to vdd) and the DAC reference's gate
(nbf, 7.2 pF to vss) both get one. A cap charged from the core's PMOS gate holds two NMOS switches
across the filters for about 3 µs after the core starts, so the floor now settles faster than it
did (49.2 µA 2 µs after en at tt, where the old filter was still at 36.7 µA).

At DC the floor moves by −0.4 %, +1.0 % and −0.5 % at tt, ss_hot and ff_cold, and the DAC
reference by −0.1 %, −2.5 % and 0.0 %, because junction leakage at 125 C holds the filtered gates
1.6 and 2.4 mV off the core's. The PMOS half of the floor's bypass passes vdd while en is low, so
the bias still draws 0.46 nA when off (`benches/char/bias_start.sp` at tt, start 1.97 µs against
1.82 µs before).

With the ring's own mend, the bias share at tt (band 7, code 480) is 12.3 ps. What is left is the
DAC reference sink's and the floor mirror's own noise, 9.1 and 6.5 ps, then about 2.5 ps each from
the filter's NMOS and the vref amplifier's pair. A longer DAC reference sink (its flicker) and
degeneration of the floor mirror (mostly thermal, at a cost in headroom at ss_hot) are the next
steps.
