# Bbpd bench over its CPU share

The bbpd bench took 11.6 CPU minutes in the CI job at 0024459, about 21 s for each of its 33 points
(30 mismatch samples at tt and the three corners). Each point was a bisection of eleven runs of
44 ns at a 10 ps step limit, and nearly every time point sat at that limit, so the cost followed the
simulated time.

## Cause

A run held three div edges, at 2, 22 and 42 ns, and decided on the last. The edge at 2 ns follows
the power-up state of the SR latch. The edge at 22 ns already follows a decision at the same skew,
which is all the latch memory fix asks for, so the third edge added 20 ns to every run and nothing
to the decision. In the CI job the 22 ns and 42 ns edges never disagreed in any of the 363 runs.
The bracket of ±300 ps also spent two halvings on skews four times the 80 ps limit.

## Fix

Each run now stops at 24 ns and decides on the edge at 22 ns. The window after the edge at 2 ns
only feeds the note the bench prints when the first edge disagrees. A bisection to 0.08 ps gave the
same offset with either length at every corner: 1.848 ps at tt, 9.720 ps at ss_hot and -0.945 ps at
ff_cold.

The bracket is now -120.47 to +119.53 ps with seven halvings, so a point takes nine runs and leaves
a bracket of 1.9 ps (1.17 ps before). An offset outside ±120 ps stops the bench without a figure,
which fails the row as the offset itself would. The bracket's centre is 0.47 ps off zero, so no
midpoint falls within 0.4 ps of equal edges.

A 20 ps step limit would have halved the cost again, but it moved the offset by +0.55 ps at tt,
+2.1 ps at ss_hot and +1.8 ps at ff_cold against the 10 ps limit, so the limit stays.

| point | offset, 11 runs of 44 ns (ps) | offset, 9 runs of 24 ns (ps) | fine bisection (ps) |
|---|---|---|---|
| tt | 1.63 | 2.34 | 1.85 |
| ss_hot | 9.83 | 9.84 | 9.72 |
| ff_cold | -0.71 | -1.41 | -0.94 |
| worst of 30 samples at tt | 8.66 (sample 8) | 7.97 (sample 8) | |

The old figures at ss_hot and ff_cold and of the samples are those of the CI job. No sample moved
by more than 1.16 ps, within the sum of the two brackets' half-widths (0.59 and 0.94 ps), and the mean
change was -0.09 ps. Side by side on the same machine the nominal point at tt took 13.8 CPU s and
49,304 time points before, 6.7 CPU s and 22,089 after.
