# Jitter was measured at N = 18 and judged at every N

The model bench ran the control node's `.noise` and the ring's noise runs at the lock point of
N = 18 only, and the linear budget applied that noise at every N. The lock code differs from one N
to the next, and the DAC reference sink's noise grows with it, so the worst N was never measured.
At tt on today's design the lock points are band 7 at code 664 (N = 16), band 9 at code 507
(N = 18) and band 10 at code 609 (N = 20), and the control node's noise at 1 MHz reads 7.38, 6.60
and 7.09 pA/√Hz there.

Fix: the bench measures three points, the lock points of N = 16, 18 and 20, each with its own band,
code and cp_trim from the band table. The control node takes one run with a `.noise` at each point,
the ring takes its gain run and its impulse-sensitivity run at each point, and the frozen `.noise`
runs of all three share one run. Every N of the plan is judged on the noise of the point nearest
it (16.38 on 16, 19.7 on 20). N = 17 and 19 lie halfway, so the budget is worked out on both
neighbours and the worse is kept. N = 18 stays the parameters' own noise for the lock-time runs.

| N | jitter, N = 18 noise (ps) | jitter, nearest point (ps) | point |
|---|---|---|---|
| 16 | 19.56 | 20.86 | 16 |
| 17 | 19.56 | 20.87 | 16 (of 16 and 18) |
| 18 | 19.56 | 19.55 | 18 |
| 19 | 20.49 | 21.12 | 20 (of 18 and 20) |
| 20 | 19.62 | 20.14 | 20 |

The worst integer N stays 19, now at 21.12 ps against 20.49. The bench prints the split by source
at that N against the budget, so the source that is over can be read off the log.
