# The logic bench's reference clock drifted by a detector delay

The harness schedules the edges that the model returns for one reference period, from one falling
edge of ref_clk to the next, and then steps the model again. `late` is set 0.6 ns after each rising
div_clk edge. When the divider edge came in the last 0.6 ns of the period, the decision landed after
the period's end, and the harness waited for it before stepping again. Every later falling edge, and
the reference edges with it, then came 45 ps late, which the model's own edge times showed at once.

Events past the end of a period are now carried into the next one, and every period checks that the
model's reference edge sits exactly half a period after the falling edge it was stepped from.
