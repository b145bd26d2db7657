# Band overlap below 20 % when the MIM is high and the bias is cold

The vco bench met band_overlap at the three corners (39 to 43 %) but not at two crossings: 7.1 % at
ff, 1.89 V, -40 °C with resistors and MIM high, and 17.8 % at ss, 1.89 V, -40 °C with them high.
At ss, 1.71 V, -40 °C it is 20.2 %. Every time the worst pair is bands 14 and 15, where one bank
unit is the largest share of the stage capacitance.

## Cause

Two things add up at the top of the band table.

- The DAC spans too little of the control current at cold. The DAC and the ring floor come from the
  constant-gm bias, whose current falls by about 30 % at -40 °C with high resistors (ib_ring 34.9
  µA, DAC full scale 14.5 µA). The V-to-I idle current does not follow it (21.3 µA). The DAC is then
  25.8 % of the code-0 control current, below the 30 % of its budget, and moves the frequency by
  only 18 to 21 % in every band.
- With the MIM high the bank units are larger against the stage's own capacitance. A fit of
  1/f against the units switched on gives 4.5 units of fixed capacitance at ff, -40 °C, MIM high,
  against 6.5 at tt, so the step from band 14 to 15 is 18.2 % there.

An 18.2 % step against a 19.6 % DAC span leaves the 7 % overlap.

## Fix

Raise the DAC full scale to about 1.5 times its present value (I_lsb near 30 nA at tt), so that it
is 30 % or more of the control current at every crossing. A first-order estimate from the measured
band table puts the least overlap at ff, -40 °C, MIM high near 30 %
(the frequency follows the control current with an exponent of about 0.78 there). The gain trim measures K_dac,
so the loop follows, but the trim equations' constant for the pump unit over the DAC step
(PUMP_UNIT_OVER_DAC_LSB) and the logic's fixed-point constants must follow the new ratio, and the
phase of one DAC step grows by the same 1.5. A V-to-I idle current that tracks the bias does not
help enough alone (about 16 % overlap by the same estimate).

## On the drawn ring

Those figures were taken at commit 49d1bb4 on the ring's schematic with its wire loads. The
crossings were run again at ee7e339 (`make crossings`, 61 CPU minutes), with the ring simulated
from its extraction (parallel fingers merged) as in sign-off. The vco bench then met band_overlap
at every crossing. The least overlap was 22.8 % at ff, 1.89 V, -40 °C with the passives high,
23.9 % at ss, 1.89 V, -40 °C and 25.8 % at ss, 1.71 V, -40 °C, both with them high. The worst
pair is still bands 14 and 15.

At ff, 1.89 V, -40 °C with the MIM high the DAC moves the frequency by 20 to 22 % in every band,
about as before. The step from band 14 to 15 is what moved. It is 16.2 % on the extraction against
20.0 % on the bare schematic, because the drawn wiring adds capacitance on every stage node that
the bank does not switch, so one bank unit is a smaller share of the stage. To see how much of the
margin that is, we ran the vco bench at that crossing through `signoff sim` with the written
configuration less the ring's cell, so on the schematic, which has carried no wire loads since the
ring was drawn (121 CPU seconds). It read 4.7 %. The row therefore rests on the drawn wiring and
has 2.8 points of margin at its worst crossing. The larger DAC span above was not made.
