# One transient for the three noise points cost more than three

With three lock points we first ran the ring's noise transients once for all of them: the gain run
with nine ring copies and the impulse-sensitivity run with eighteen. At tt the gain run took 64 CPU-s
and the impulse-sensitivity run 488 CPU-s, where one point alone takes about 10 and 90 CPU-s, and the
model bench took 822 CPU-s in all against its 600. The three points run at three carriers, so the
shared run steps at the edges of every carrier, and each step solves all eighteen copies.

Fix: each point takes its own gain and impulse-sensitivity runs, two at a time. The frozen `.noise`
runs and the control node's `.noise` have no time steps to share, so each stays one run for all
three points. The bench then took 577 CPU-s at tt.

The copies of the impulse-sensitivity run also started from the operating point, and the ring's
foot took the first 60 ns of every run to settle. They now start with the foot and the input at the
running levels of the gain run's middle copy, averaged over its last eight cycles, and the kicks
start at 25 ns. The reference then runs within 270 ppm of the gain run's carrier over the kicks at
tt. In two bench runs at tt the three impulse-sensitivity runs took 202 and 175 CPU-s against 282,
and the bench 487 and 424 CPU-s. The ring's L(1 MHz) moved by 0.04 dB or less, and its jitter in a
first-order loop at 1 MHz by 0.07 ps or less.
