# PFD reset pulse over 250 ps at ss, 1.71 V, -40 °C

The pfd_reset deck reads up and dn pulses of 261 and 265 ps at ss, 1.71 V, -40 °C (the passives do
not matter), against the 150 to 250 ps of the PFD's budget. The other crossings read 154 ps (ff,
1.89 V, -40 °C) to 250 ps (ss, 1.71 V, 125 °C).

## Cause

The reset path is three gate delays (b node, OAI21, arm discharge) with the pump switches as load.
At 1.71 V the kit's ss devices are slower cold than hot, because the threshold rise wins over the
mobility gain at that supply, so ss at -40 °C is slower than the ss_hot corner. Across the
crossings the pulse spans 154 to 265 ps, a ratio of 1.72, while the window is 1.67, so no sizing
of the b node pull-up can put every crossing inside.

## Fix

The path needs a delay that spreads less than plain gates over process, supply and temperature.
We propose to starve one inverter of the reset path from a copy of the bias's constant-gm current
(its delay then follows C/gm, which that bias holds), and to set the pull-up so that tt sits near
200 ps. The pump's own switching spreads like the gates, so the dead-zone side should be checked
with the cp_charge deck at ff, 1.89 V, -40 °C afterwards.

## On the drawn ring

The pfd_reset deck holds the PFD and the pump alone, so the drawn ring does not reach it. The rerun
of the crossings at ee7e339, after the ring was drawn, read the same pulses, 261.2 and 264.8 ps at
ss, 1.71 V, -40 °C with the passives high and low, and 154 to 250 ps at the other crossings. The
miss stands and the starved inverter above was not made.
