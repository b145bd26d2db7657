# Fractional mode change held by the noise realization

The logic bench's case `integer_fractional` changes N from 16 to fractional 16.38 with the loop
closed and requires the mean phase over 2 us to be within 80 ps 20 us after the change. When the
BIAS wait grew from 128 to 1,536 cycles the case read 93.8 ps where it had read 62.9 ps. Nothing
in the case's own sequence changed. The 1,408 added periods before the change only moved the
model's noise draws.

Cause: in fractional mode the detector sees the modulator's dither of about two VCO cycles, so
its gain falls about a hundred times, and high gear ends at the first reversal after its 64-update
hold. The feed-forward leaves 2 to 3 LSB, which the integral path then clears at about 0.05 LSB/us.
A 60 us run of the case at seed 1 shows the mean phase falling from about 120 ps at 4 us to 80 ps
near 30 us and 50 ps near 50 us, with 20 to 30 ps of noise on each 2 us mean. Over model seeds
1 to 5 the check read 62.9, 48.7, 88.4, 72.8 and 85.2 ps with the old wait and 93.8, 95.8, 64.6,
63.2 and 69.4 ps with the new one, so two seeds in five miss either way. The fixed seed had met it
by chance.

Fix: none yet. The case stays in and its miss is listed in `signoff/pending` with the logic
bench's row and the two logic faults that row carries. The next attempt is to hold high gear for a
fixed count after a change into fractional mode, in `integ` and in the model alike.
