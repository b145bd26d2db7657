# Divider bench over its CPU share

The divider bench took 13.3 CPU minutes over the three corners in the CI job at 0024459 (260 s at
tt, 214 s at ss_hot, 325 s at ff_cold), more than half of the block benches' share, and the fault
divider_direct_release runs it at every corner once more.

## Cause

The run's cost is set by the vco edges and the length of the stimulus, not by the step limit. With
the limit raised from 40 ps to 80 ps and to 1 ns the run at tt still took 56,166 and 52,375 time
points against 61,488. A clock without breakpoints (a sine through tanh) took a third fewer points,
but div_clk then came 105 to 126 ps behind the vco edge instead of 107 to 111 ps, so the step no
longer resolved the divider's edges and it was not taken.

The stimulus was 104 cycles in 1.525 us: three lead-in cycles, the modulator's first 64 updates at
N = 16.38 and 37 cycles of steps. Those 64 updates hold 17 of the 35 ratio transitions the
modulator makes at 16.38, and the steps went through 13 to 24 and back twice and through 15 and 16
four times.

## Fix

The generator now takes the shortest stretch of the modulator's output, counted in vco cycles, that
holds every transition the modulator makes in 0.5 % or more of 65,536 updates. That is 32 updates
from update 1536, 522 vco cycles against 1,047, with 22 transitions, among them all 17 of the old
stretch. The steps keep every single step up and down and one round of wide jumps (13, 24, 13, 16,
14, 24, 15, 13), so every ratio pair of the old steps still occurs. The bench now runs 65 cycles in
0.968 us.

| run at tt | miscounts | div_clk behind the vco edge (ps) | time points | Newton iterations |
|---|---|---|---|---|
| 104 cycles | 0 | 106.6 to 111.4, mean 109.0 | 61,488 | 280,731 |
| 65 cycles | 0 | 106.6 to 110.9, mean 108.8 | 39,336 | 179,181 |

Side by side on the same loaded machine the two runs took 158.2 and 128.5 CPU s. The cost of a
Newton iteration varied by a factor of 1.7 with the machine's load during this work, so the
iteration count is the better measure of the saving (a factor of 1.57).

| corner | miscounts | time points, 104 cycles | time points, 65 cycles | CPU s, 65 cycles |
|---|---|---|---|---|
| tt | 0 | 61,488 | 39,336 | 128.5 |
| ss_hot | 0 | 58,554 | 37,636 | 104.4 |
| ff_cold | 0 | 66,657 | 42,586 | 128.8 |

With the direct-release fault applied, the 65-cycle bench read 54, 54 and 56 miscounts at tt, ss_hot
and ff_cold.
