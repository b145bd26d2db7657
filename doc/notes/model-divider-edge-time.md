# Time-domain model: edges before a divider edge

The first noiseless run at N = 16.38 failed the sliding frequency measurement with "missing or extra
edge in the window". One vco edge in every few divider cycles was recorded a whole piece (up to
1 ns) late, next to its neighbour. Integer N looked right only because the misplaced edges fell on
the same spacing there.

Cause: when a divider edge fell inside an integration piece, the vco and tap crossings up to that
edge were interpolated on a line that ended at the divider edge's phase but at the piece's end
time, so every crossing before the divider edge was stretched toward the end of the piece.

Fix: the crossings before a divider edge are interpolated up to the divider edge's own time. The
test `test_divider_counts_the_ratio_in_force` counts vco edges in every divider cycle of a
fractional run against the ratio in force, and the fractional lock test runs the sliding
measurement, which rejects a window with a missing or extra edge.
