# MASH-1-1-1 mean over 2^20 updates

The first testbench checked that the ratio's mean equals n_int + frac/2^20 over 2^20 updates. For an
odd frac this is one count off (the sum over 2^20 updates was 1 too high at 0.38, and at 1 and
2^20 - 1 as well). The first accumulator repeats after 2^20 updates, but the second and third repeat
only after 2^21, so the second stage's last carry is still in the sum.

Fix: the testbench sums over whole periods, 2^(21 - t) updates for a frac with t trailing zeros, where
the sum is exact (at frac = 398459 the offsets over 2^21 updates sum to 796918, exactly 2·frac).
Over M updates from reset the sum differs from M·frac/2^20 by at most 2 counts (the first stage's
residue and the last carries of the other two), which is the bound the smoke test uses.
