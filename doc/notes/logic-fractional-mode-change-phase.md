# Fractional mode change held by the noise realization

The logic bench's case `integer_fractional` changes N from 16 to fractional 16.38 with the loop
closed and requires the mean phase over 2 us to be within 80 ps 20 us after the change. When the
BIAS wait grew from 128 to 1,536 cycles the case read 93.8 ps where it had read 62.9 ps. Nothing
in the case's own sequence changed. The 1,408 added periods before the change only moved the
model's noise draws.

Cause: in fractional mode the detector sees the modulator's dither of about two VCO cycles, so
`late` reverses from the first updates and its mean falls about a hundred times. High gear ended
at the first reversal after its 64-update hold, so at once. The feed-forward left 2 to 3 LSB: at
tt it added 119 LSB where the lock code moved by about 122, since ΔC reads 26 counts and one count
is about 4 % of it. Tracking gain then cleared that residue at about 0.05 LSB/us. A 60 us run of
the case at seed 1 showed the mean phase falling from about 120 ps at 4 us to 80 ps near 30 us
and 50 ps near 50 us. Over model seeds 1 to 5 the check read 62.9, 48.7, 88.4, 72.8 and 85.2 ps
with the old wait and 93.8, 95.8, 64.6, 63.2 and 69.4 ps with the new one, so two seeds in five
missed either way. The fixed seed had met it by chance.

Fix: `integ` takes frac_en with the feed-forward and, when it is set, ignores reversals for 512
updates (10.2 us) instead of 64. High gear clears the residue with a time constant of about 3 us
against the dithered detector, and its own wander stayed within about 25 ps of mean phase from
8 us on. Closures and integer changes keep 64 updates. A 256-update hold left 1 to 2 LSB and read
26 to 61 ps at 20 us over seeds 1 to 4. With 512, seeds 1 to 5 read 1.2, 4.6, 6.7, 4.4 and
−13.4 ps, and the way back to integer −5.8 to −9.7 ps. The seed runs came from a copy of the bench
with the model's seed taken from the environment.
