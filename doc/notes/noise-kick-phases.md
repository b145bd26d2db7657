# Impulse-sensitivity kicks bunched in half of the cycle

The noise bench took the ring's carrier from a count 20 to 40 ns after the ring's start, where it
read 0.962 GHz at tt. The ring's foot settles from the start with a 13 ns time constant, and the
ring runs at 0.901 GHz once it has settled. The kicks are spaced 9.618 periods of the counted
carrier, which is 9.01 periods of the real one, so once the ring had settled every kick fell about
0.01 of a cycle after the one before. Of the 40 kicks at each stage output, 37 fell between 0.64
and 0.09 of the cycle, and the sensitivity over the rest of the cycle came from interpolation.
K_i from the same count read 8.52 MHz/µA against 8.95 settled. The count read 11 % high at ss_hot
(0.998 against 0.899 GHz) and 4 % at ff_cold (0.938 against 0.901 GHz).

Fix: the gain run fits each copy's edges to the settling, k0 + f t + a exp(−t/τ) from 20 to 50 ns,
and takes f as the carrier. It runs at the kicks' 10 ps step limit, so the carrier is the one the
kicks see (at 5 ps it read 170 ppm higher). The kicks start at 60 ns, when the ring is within
0.3 % of that carrier.

With the kicks spread over the cycle the estimate no longer depends much on their number: 16, 20,
24, 32 and 40 kicks a stage output gave 20.59, 20.62, 20.63, 20.65 and 20.57 ps at tt, so the run
now takes 16 (and 8 and 4 on the foot and the control node). The control-node kicks read 0.97 to
1.07 of K_i over the corners. The jitter estimate rose from 20.1 to 20.5 ps at tt, from 20.2 to
20.6 ps at ss_hot and from 18.4 to 19.5 ps at ff_cold. The ring's share in it rose by 5, 7 and
13 %. Turning the ring's phase noise into time at the settled carrier alone raises it by 7, 11
and 4 %, and the rest is the sensitivity now sampled over the whole cycle.

At the default tolerance the shorter transient stopped with "timestep too small" at a kick's
breakpoint (tt, 113 ns), and ran through at reltol = 1e-4 for about the same time a nanosecond, so
the impulse-sensitivity deck takes that tolerance.
