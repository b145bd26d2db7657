# Vco bench over its CPU share

The vco bench took 7.6 CPU minutes over the three corners in the CI job at 0024459 (121 s at tt,
131 s at ss_hot, 201 s at ff_cold), and with the divider and bbpd benches it put the block benches
at 33.1 CPU minutes against 25.

## Cause

Its runs at DAC code 0 took their step and length from the band's frequency at code 1023, some
20 % faster, so they ran at about 60 points a cycle. The first pass through band 15, which only
finds the foot levels, ran for 40 cycles of a 2.8 GHz guess at 7 ps a step, 14 % of the bench's
time points.

## Fix

As in the ring bench, each run takes its step and length from the last frequency measured at its
own DAC code, in the band above: 50 points a cycle and 1.35 times the counted cycles after the 5 ns
settling time. Adjacent bands lie at most 14 % apart at any corner in the CI job, so the margin is
18 % or more. The count is 6 cycles instead of 10, and the first pass starts from 2.4 GHz and
2.0 GHz, above band 15 at every corner (2.09 GHz and 1.74 GHz at ff_cold).

| run at tt | least overlap (%) | tuning_low (GHz) | tuning_high (GHz) | time points | CPU (s) |
|---|---|---|---|---|---|
| 10 cycles | 40.169 | 0.47295 | 1.8043 | 38,950 | 80.5 |
| 6 cycles | 40.197 | 0.47325 | 1.8044 | 27,027 | 62.9 |

No band frequency moved by more than 0.07 %. The two runs were made side by side on the same
machine. Every run still solves its own operating point with the ring held, which the shorter count
does not shorten. At the other corners the 10-cycle figures are those of the CI job:

| corner | least overlap, 10 / 6 cycles (%) | tuning_low (GHz) | tuning_high (GHz) | largest band change (%) | time points, 10 / 6 cycles | CPU s, 6 cycles |
|---|---|---|---|---|---|---|
| ss_hot | 37.634 / 37.695 | 0.40434 / 0.40451 | 1.6672 / 1.6673 | 0.09 | 38,187 / 26,151 | 71.7 |
| ff_cold | 43.222 / 43.256 | 0.60255 / 0.60288 | 2.0904 / 2.0908 | 0.07 | 41,634 / 29,619 | 95.1 |
