# The logic bench lost tap edges when it joined free edges

Most of the logic bench's time went into cocotb's timer steps, about seven a reference period. No
flop of the logic takes the falling edges of div_clk and tap_clk, and `late` is only sampled by
div_clk's rising edge, so we moved those edges to the next edge of the period and saved about
three steps a period. The first version checked only the next edge it joined. The divider's fall
and the tap's rise often come at one VCO edge, so a tap fall joined to a divider rise landed in the
same time step as the tap rise that followed it, and the rise was lost. A start-up at N = 20 then
chose preset 276 instead of 520 and locked 13 µs late.

Fix: each free edge now carries a deadline, the time of the next edge it must precede, and joins a
later edge only before that deadline. Otherwise it is applied at its own time. On the same logic
the start-up at N = 20 then gives the figures of the bench before the change to the last digit, and
a unit test runs a ring whose divider and tap edges share VCO edges and counts every rising edge.

With these edges joined, the outputs read as text rather than as cocotb values, and each N of the
band sweep after the first started from the last closure through CONTROL.start, the bench took
187 CPU-s on this machine with its new cases and a fresh build. Before, it took 254 CPU-s with its
build already made, which itself costs about 27.
