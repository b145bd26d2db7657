# Pump charge read low under trap integration

## What happened

The first pulse run of `vtoi_gain.sp` read (R_p/R_d)·I_p as 2.10 at tt, 2.5 % above the ratio from
the dc sweep, with the same V-to-I.

## Cause

Under trap the ammeter between the pump and vp rings after the pulse's edges, alternating in sign
from one time point to the next. Its integral then depends on how the points are summed: `meas
integ` read the pump's charge as 28.76 fC, a trapezoid over the same points 29.18 fC.

## Fix

The pulse run switches to Gear. The ringing is gone, both sums agree within 0.6 %, and the ratio
reads 2.08 at tt. The ratio from a run of 400 ns agrees with the 110 ns run and its fitted tail
within 0.1 %.
