# Supply pushing counted too soon after the ring's release

The vco bench reads supply pushing at the lock point of N = 18 from three runs, at the corner's
supply and 50 mV either side, with the DAC code and vp held. The first version counted 24 cycles
from 10 ns after release, with the foot held at its nominal level moved by the whole supply step.
At tt (band 9, code 499, 0.899 GHz) it read 4.89 %/V, where 60 cycles counted from 40 ns in the
same runs read 4.54 %/V.

## Cause

The foot follows the supply at 0.94 V/V, not 1, so the two outer runs started 2.5 and 3.5 mV
away from their own levels. Each run's count from 10 ns then carried its own share of the release
transient (0.02 to 0.06 % of the frequency), against 0.45 % that the 0.1 V moves it. Held at the
nominal level instead (47 mV away), the step up read 0.13 % fast.

## Fix

The foot is moved by 0.94 of the supply step, and the bench counts 40 cycles from 20 ns. At tt it
reads 4.59 %/V against 4.53 %/V from 40 ns over 60 cycles. The foot's own slope lies between 0.89
(ss_hot) and 0.97 (ff_cold), so the outer runs start within 3 mV of their levels.

| corner | band, code | f at the corner's supply (GHz) | supply pushing (%/V) | bench CPU (s) |
|---|---|---|---|---|
| tt | 9, 499 | 0.8990 | 4.59 | 94 |
| ss_hot | 10, 632 | 0.8985 | 3.52 | 101 |
| ff_cold | 6, 451 | 0.8984 | 3.61 | 148 |

The bench took 63, 72 and 95 CPU s before, on a quieter machine, so the three runs add at most
about 30, 30 and 50 CPU s.

## What the row reads on the present design

With vp held at the vref of the nominal supply, as the row asks, a higher supply raises vref by
0.49 V/V against a vp that stays. The V-to-I then gives less current and the ring slows, so the
row reads a fall of 4.6 %/V at tt and meets its 5 %/V. In the loop vp rests at vref through R_p,
so below the ripple pole it follows vref. Left free in the same runs it moves the ring by
+20.5 %/V (0.8898 and 0.9082 GHz), the figure of the review's finding on vref. The row therefore
does not see the supply's path through vref that the finding is about.
