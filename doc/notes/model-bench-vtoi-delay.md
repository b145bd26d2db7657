# V-to-I pole read from steps the loop never drives

The model bench fitted the ripple pole to the current into the ring after 400 ns steps of vp at
trim 4 (6.13, 6.14 and 5.80 MHz at tt, 6.02 MHz as the parameter), and the model let the
proportional current follow the pump at once through that pole. The loop drives the pump with
pulses under a nanosecond at trim 13, and on the loop bench's step run the transistor loop took
4 ps off the 200 ps step in the first cycle where the model took 14.

## Cause

We reran the V-to-I with one 400 ps pulse at trim 13 (2.48 fC into vp). vp jumps by 3.9 mV during
the pulse and then decays at the R_p C_p pole, as planned. The current into the ring does not
follow it at once. It moves by less than 10 nA in the first 2 ns (feedthrough of both signs),
rises for about 12 ns and peaks at 133 nA some 10 to 15 ns after the pulse. The error amplifier
that holds sx at vp has a pole of its own, and a two-pole fit of the 100 ns record (1.2 % rms
misfit) puts it at 30.2 MHz beside 6.22 MHz, with 1.56 ns of delay. A step of 400 ns whose fit
starts 2 ns in hides a 5 ns pole, but the loop's first reference cycle sees most of it.

## Fix

The V-to-I run now gives one 400 ps pump pulse at the bench's lock trim and records 100 ns. The
answer is read as a single pole and a delay. The proportional path of the linear budget gains
exp(-s t_v), and in the time-domain loop every change of the pump's state reaches the V-to-I t_v
later. The ratio R_p/R_d is still read from the steps of vp.

A least-squares fit of the whole record was tried first. It read 4.53 MHz and 4.42 ns with a 10 %
misfit, because it matched the shape of the slow rise, and it gave 14.0 degrees of lag at 1 MHz
where the two-pole fit gives 11.6. So the pole is read from the decay of the tail, and the gain
and delay from the area and centroid of the answer against those of the pulse, with the tail
carried on beyond the record. That keeps the gain and the group delay that the loop sees at its
crossover. At tt it reads 6.41 MHz and 7.22 ns (11.5 degrees at 1 MHz) and a gain of 2.11 against
2.07 from the steps.

| model bench at tt | before | after |
|---|---|---|
| ripple pole (MHz) | 6.02 | 6.41 |
| V-to-I delay (ns) | none | 7.22 |
| f_c, least and most over the plan (MHz) | 0.941, 0.997 | 0.945, 0.999 |
| phase margin, least (deg) | 72.77 | 70.86 |
| integer jitter, worst N (ps) | 20.49 | 20.79 |

At the other corners the pulse reads 4.44 MHz and 9.63 ns (ss_hot) and 8.71 MHz and 4.69 ns
(ff_cold), for a least phase margin of 65.3 and 73.5 degrees and f_c from 1.027 to 1.189 and from
0.969 to 1.024 MHz. At ss_hot the pulse's gain is 2.12 where the steps, 206 mV apart, read 2.27.

A pole near 1.5 MHz, which would have cost over 25 degrees of margin, is not there. In the model's
phase step at the lock point of N = 18 the first reference cycle now takes 10.3 ps off the 200 ps
step, against 14.2 ps before.

The steps' ratio depends on how the settled level is averaged. Under trap the pump's current
alternates between about 2.68 and 1.32 µA from one 0.5 ns step to the next around its 2.01 µA, and
the settled mean over 40 ns moved the ratio from 2.071 to 2.039 when the idle segment between the
two steps was dropped. The steps were kept as they were, so the ratio reads as before.
