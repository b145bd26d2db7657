# Ring bench over its CPU share

The ring configuration took 12.3 CPU minutes in the CI job at 0024459 (3.8 at tt, 3.5 at ss_hot,
5.0 at ff_cold) against its share of 5. Its bench simulates Magic's extraction a device a finger,
and every one of its 34 runs counted 20 cycles.

## Cause

The runs were longer than the count needed. A run at the floor current took its step and length
from the band's frequency at the top current, about 1.5 times faster, so it ran at some 76 points
a cycle and for about 28 of its own cycles to count 20. The first pass through band 15, which only
finds the foot levels, ran for 87 cycles of a 3.2 GHz guess. And 20 counted cycles read the same
frequencies as 10 within 0.11 %.

## Fix

Each run now takes its step and length from the last frequency measured at its own current, in the
band above: 50 points a cycle and 1.35 times the counted cycles after the 5 ns settling time.
Adjacent bands lie at most 14.6 % apart at any corner in the CI job, so the margin is 18 % or more.
The count is 6 cycles. The first pass starts from 2.0 GHz and 1.3 GHz, above band 15 at every
corner (1.90 GHz and 1.22 GHz at ff_cold).

A count of 6 cycles from 3 ns was tried first. It cut the run a little further but read up to 0.54 %
fast, because ictl is still recovering from the ring's release, and the least overlap fell by 0.25
points, so the settling time stays at 5 ns.

| run at tt | least overlap (%) | f_low (GHz) | f_high (GHz) | time points | CPU (s) |
|---|---|---|---|---|---|
| 20 cycles | 75.796 | 0.35805 | 1.7576 | 78,959 | 113.7 |
| 6 cycles | 75.771 | 0.35845 | 1.7590 | 25,921 | 42.9 |

No band frequency moved by more than 0.21 %. The two runs were made side by side on the same
machine. At the other corners the 20-cycle figures are those of the CI job, whose CPU times came
from a busier machine:

| corner | least overlap, 20 cycles (%) | least overlap, 6 cycles (%) | largest band change (%) | time points, 20 / 6 cycles | CPU s, 6 cycles |
|---|---|---|---|---|---|
| ss_hot | 73.521 | 73.576 | 0.23 | 78,175 / 25,367 | 40.6 |
| ff_cold | 78.673 | 78.643 | 0.29 | 82,276 / 27,905 | 75.2 |
