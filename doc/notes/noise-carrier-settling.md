# The ring was still settling when the gain run read its carrier

The noise bench took the ring's carrier from its gain run, a fit of each copy's edges from 20 to
50 ns to one settling time constant, and spaced the kicks of the impulse-sensitivity run on it. A
check that the unkicked reference of that run runs at the same carrier stopped the model bench at
ss_hot: over the kicks it ran 3,320 to 3,960 ppm faster (tt: 88 to 266 ppm). The ring at ss_hot is
not settled at 50 ns. At N = 18 the foot averaged 0.445 V over the gain run's last eight cycles and
0.459 V from 100 ns on, and after 100 ns the frequency still crept up by about 0.04 % every 20 ns.
Started from the operating point and kicked from 60 ns, as before, the reference ran 4,970 ppm off,
so the older estimates at ss_hot used a carrier about 0.5 % low as well.

Fix: the ring's carrier is the reference copy's own mean frequency over the kicks, the carrier that
the kicked copies run at. The gain run still gives K_i, whose two copies settle alike, and the kick
spacing, which only has to spread the kicks over the cycle. The bench stops when the reference runs
more than 1 % off the carrier that the kicks were spaced on.
