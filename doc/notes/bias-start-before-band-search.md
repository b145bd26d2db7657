# Band search counted while the bias was still starting

The sequencer waited 128 reference cycles (2.56 us) in BIAS, while the bias's filter bypass opens
7 to 18 us after its enable. Band search therefore counted against a control current 30 % low
at tt and 62 % low at ss_hot, and the trim took its two counts while the current still rose. On
top of that the PMOS halves of the bypass switches took their gate from the slowly rising delay
node, so they were off long before the switches opened. At ss_hot the DAC filter's gate was left
4 mV short of its diode and at ss, 1.71 V, -40 C with the passives high 58 mV short, where
neither the NMOS nor a standard PMOS conducts at 0.95 V. Those gates then crept back with the
filters' time constant of hundreds of microseconds, so the sources stayed 0.7 % low at ss_hot and
4 % low at that crossing for the whole lock.

The model bench's start-ups from reset, with the sources following a transistor start-up of the
bias, DAC, V-to-I and pump, read 26.28 us of lock time at N = 20 at ss_hot against 20 us.

Fix: the PMOS halves take `slow`, the inverted `fast`, so they stay fully on until the switches
open, and the DAC filter's PMOS half is lvt (1/0.35 um). The sources then reach 0.1 % of their
settled current before the bypass opens, and it opens at 7.4 to 17.5 us over the corners and the
crossings of the ranges (17.5 us at ss_hot). BIAS now waits 1,536 cycles (30.7 us).
