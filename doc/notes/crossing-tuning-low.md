# Lowest band above 0.8 GHz at ff, 125 °C, 1.71 V

At ff, 1.71 V, 125 °C with resistors and MIM low, band 0 at DAC code 0 runs at 0.816 GHz, above
the tuning_low limit of 0.8 GHz. The configuration's ff_cold corner gives 0.671 GHz and ss at 125 °C
with the passives low gives 0.748 GHz.

## Cause

The ring floor comes from the constant-gm bias, whose current rises with temperature and falls with
the resistors. At this crossing ib_ring is 70.8 µA and the V-to-I idle 23.4 µA, so the code-0
control current is 94 µA against 70 µA at tt. The MIM low shrinks the bank at the same time, and
the span from band 0 to band 15 is 3.2:1, against 3.9:1 at tt.

## Fix

Enlarge the bank by about 12 % (unit 16 fF to 18 fF on every stage). The fitted band table at this
crossing then puts band 0 near 0.76 GHz. A larger unit also enlarges the step between bands 14 and
15, so this must go together with the larger DAC span of the band-overlap note, and both want a
rerun of the vco and ring benches at the corners and crossings. Taking the floor current from a
source with a smaller temperature coefficient would attack the cause, at the cost of a new bias
branch.

## On the drawn ring

Those figures were taken at commit 49d1bb4 on the ring's schematic with its wire loads. Run again at
ee7e339 on the drawn ring's extraction (parallel fingers merged), as sign-off simulates it, band 0
at DAC code 0 reads 0.740 GHz at this crossing, which meets tuning_low by 60 MHz. The vco bench on
the bare schematic at the same crossing, through the same configuration less the ring's cell,
reads 0.828 GHz (113 CPU seconds). The extraction runs at 0.89 of the schematic there, close to the
0.90 seen at tt, and that accounts for the change. The larger bank unit above was not made.
