# Monitor count cleared from the first synchroniser flop

The gate crosses from ref_clk into the tap domain through two flops, and the count was cleared at
the tap edge where the first of them had risen and the second had not. That clear read the first
flop, which can still be resolving, so the clear and the second flop could take a metastable gate
differently. The count could then start from the last reading without having been cleared. Static
timing treats the crossing as false, so nothing in the flow would show it.

An extra flop behind the pair, with the count cleared on its rise, moves every count by a tap cycle.
That attempt moved calibration by a tap cycle, the Icarus window case at 0.9 GHz then no longer
showed its one-count spread in five readings, and the logic bench's frequency_error case moved with
the new calibration.

Fix: the gate goes through the shared `sync` cell, and a copy of its output one tap edge later marks
the first counted edge. On that edge the count restarts at one instead of being cleared an edge
earlier, so the counted edges are exactly those of the old design. The Icarus readings (2,048,
2,304, 2,385 and 2,560 from 0.8 to 1.0 GHz, 2,303 and 2,304 at 0.9 GHz) and every monitor case of
the logic bench read as before. The gate now also draws the random capture of the logic bench's
synchroniser model.

The first form of this fix, with the restart and the increment as two branches, read the same on
every bench but missed the flow's setup by 1.12 ns (0.23 ns met before). The logic is synthesised
flat, so the small change moved ABC's mapping of the whole design, and mash111's second-stage
accumulator came out as a longer chain of majority cells. Written as one assignment under the
synchronised gate, the same count lets the flow meet setup by 0.29 ns. Unplaced, the slow corner's
worst div_clk path read -0.79 ns before the fix, -1.80 ns with two branches, -1.09 ns with the
synchroniser's flops written inline and -0.19 ns with one assignment. An OpenSTA check of the
synthesised netlist shows such a shift in half a minute, where the flow takes ten.
