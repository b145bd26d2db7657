# Vco bench gave no figures at ss, 1.71 V, -40 °C

At ss, 1.71 V and -40 °C (resistors and MIM high) the vco bench printed "no 20 cycles at band 00
code 1023" and then no row figure at all, so tuning_low, tuning_high and band_overlap read as
missed at that crossing. The ring itself was running. Rerun alone with the bench's own step, band 0
at code 1023 oscillated at 0.391 GHz with full swing from its first nanosecond.

## Cause

The bench measures `t_first` with `td=20n` and then rejects the run unless `t_first > 20n`. At this
point a rising vco edge fell at 19.98 ns, inside the time step (48.7 ps) that straddles 20 ns.
ngspice interpolates the crossing inside that step and reported `t_first = 19.993 ns`, so the guard
took a good measurement for a failed one. The guard is there to catch a `meas` that failed and kept
its start value of -1.

## Fix

The guard should test `t_first > 0` (the value a failed `meas` leaves is -1), or start the
measurement at the second edge after `td`. With the ring's own figures for that point the row
figures would read f_low 0.323 GHz, f_high 1.480 GHz and a least overlap of 20.2 % (bands 14 and
15), just inside the limit. The ring bench has the same pattern with `td=$&settle` and should get
the same guard.
