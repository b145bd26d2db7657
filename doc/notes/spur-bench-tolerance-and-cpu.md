# The spur bench's ripple was set by the tolerance, and cost 400 CPU-s a sample

In the CI job at 0024459 the spur bench took 66.9 CPU minutes for its ten mismatch samples at tt
against its share of 15. A sample cost about 400 CPU-s: four oscillator runs of about 25 s,
twelve decision runs of about 5.5 s and two ripple runs of about 115 s. Reruns of three samples'
carry decks at a 0.05 and a 0.025 ns maximum step had also moved the figure by up to 14 dB both
ways, so the figure was held to be unsettled in the step.

## The reruns held other parts

signoff's own ngspice setup selects the HSPICE compatibility mode (`ngbehavior=hsa`), and the
kit's mismatch parameters are drawn differently without it. Run with plain ngspice, the deck of
sample 3 started from 82.3 uA instead of the job's 75.2 uA and read −62.5 dBc at 0.1 ns and −60.5
at reltol 1e-4, near the −61.2 of those reruns. They most likely held another part, so their
figures say nothing about the step. Every rerun below uses signoff's setup and starts from the
job's operating point.

## Tolerance, not step

The ripple at f_ref is 5 to 60 nA on a control current of about 80 uA. At the default reltol
(1e-3) the carry run still moved with the step. At 1e-4 the step no longer matters, and 1e-5 agrees
within 0.2 dB. Carry-code figures (dBc) on the job's 64-cycle record:

| sample | 1e-3, 0.1 ns | 1e-3, 0.05 ns | 1e-4, 0.2 ns | 1e-4, 0.1 ns | 1e-4, 0.05 ns | 1e-5, 0.1 ns |
|---|---|---|---|---|---|---|
| 2 | −67.97 | −65.58 | −64.29 | −64.28 | −64.36 | −64.14 |
| 3 | −46.85 | | −47.02 | −47.04 | −47.07 | −47.10 |
| 10 | −45.69 | −45.92 | | −46.01 | | |

The ripple runs now take `reltol=1e-4` at a 0.1 ns step. A 0.2 ns step saved no CPU. The decision
runs keep the default reltol. At 1e-4 sample 3 decided alike 0.5 ps either side of its threshold,
and both operating points agree within 1e-9 of the current.

With the bench as it now stands (8 cycles of settling, a 4-cycle window), its decks were run again
at half the step and at a tenth of the tolerance:

| sample, run | 1e-4, 0.1 ns | 1e-4, 0.05 ns | 1e-5, 0.1 ns |
|---|---|---|---|
| 2, carry | −64.62 | −64.59 | −64.31 |
| 3, carry | −47.11 | −47.12 | −47.15 |
| 10, carry | −46.05 | −46.05 | −46.12 |
| 2, lock code | −80.13 | −79.68 | −80.92 |
| 3, lock code | −73.06 | −73.08 | −73.56 |
| 10, lock code | −80.90 | −82.37 | −79.76 |

Every carry figure, which is the judged one on all ten samples, agrees within 0.3 dB. The lock
code's runs agree within 0.5 dB on sample 3 and within 1.5 dB at about −80 dBc, where the ripple is
about 1 nA and 20 dB under the floor above which the window's halves are held to agree.

## A shorter record

At 1e-4 the ripple repeats from about the eighth cycle after the operating point, to within 0.5 %
from one sigma-delta period to the next. The old record waited 20 cycles and took 64. On the
64-cycle records above, 8 cycles of settling and a window of 4 cycles (two periods of the
sigma-delta at one half, one in each half of the window) read within 0.03 dB of the whole record
on all three samples. The record is now 246 ns instead of 1.69 us.

## Lock point

The lock-code ripple depends on the skew held at the detector's threshold. At 10 ps off the
threshold sample 3 read:

| skew from threshold | −10 ps | −5 ps | 0 | +5 ps | +10 ps |
|---|---|---|---|---|---|
| carry run (dBc) | −47.02 | −47.04 | −47.03 | −47.07 | −47.08 |
| lock code run (dBc) | −71.74 | −72.48 | −72.71 | −73.09 | −73.44 |

So six bisection steps (9.4 ps left of the 600 ps bracket) leave at most 0.5 dB on the lock code's
figure and nothing on the carry's. The decision is now read at the second feedback edge instead of
the third. In the job's decision runs the two edges changed their decision within 3 ps of each
other.

## Gain from the trim runs

The two runs at trim codes 256 and 768 already record the ring's input current, so the gain is now
their slope, and the two runs 64 codes either side of the lock code are gone. On the job's ten
samples that slope lay within 4.1 % (0.35 dB) of the local one, which itself moved by up to 3 %
with its counting window. The trim runs now count from 60 to 90 ns instead of 120 ns. That moved the
slope by 0.3 % at most, and the lock code by 4 to 7 codes down, because the count now ends earlier
in the ring's start-up drift. The lock code only chooses which codes the first ripple run toggles.

A 40 ps maximum step in the trim runs would save about 9 CPU-s a sample. On sample 3 it moved the
slope by 1.2 % and the lock code by 6 codes. The oscillator deck belongs to the loop bench and has
no step argument, so this is not done.

## Result

Ten samples at tt, one at a time on a machine loaded to 6 to 8 of its 8 cores:

| sample | job: lock code, carry | now: lock code, carry | job CPU-s | now CPU-s |
|---|---|---|---|---|
| 1 | −88.03, −60.83 | −83.05, −61.36 | 511 | 78 |
| 2 | −83.67, −67.97 | −80.14, −64.63 | 426 | 96 |
| 3 | −73.74, −46.85 | −73.06, −47.11 | 410 | 78 |
| 4 | −72.33, −66.75 | −68.76, −66.00 | 400 | 90 |
| 5 | −88.11, −56.87 | −83.41, −55.47 | 396 | 86 |
| 6 | −99.02, −53.88 | −79.14, −52.71 | 350 | 86 |
| 7 | −84.16, −65.80 | −79.01, −64.56 | 393 | 94 |
| 8 | −85.57, −53.43 | −82.25, −52.81 | 374 | 76 |
| 9 | −77.72, −47.96 | −76.29, −48.69 | 380 | 77 |
| 10 | −86.47, −45.69 | −80.90, −46.05 | 373 | 71 |

The worst ref_spur is −46.05 dBc (sample 10) against −45.69 in the job, and every sample's figure
is its carry run. The bench took 833 CPU-s (13.9 minutes) for the ten samples, against 4,014 in
the job. A sample now runs two trim runs of about 13 s (four when the band steps, as sample 2
does), eight decisions of about 3 s and two ripple runs of 13 to 22 s. The lock code's figures moved
most because at the default reltol they lay under the step's numerical floor.

Through signoff at nominal tt the bench reads −58.8 dBc (carry run) and took 86 CPU-s.

CPU seconds follow the machine's load. The job's deck of sample 3's carry run took 124 CPU-s in the
job and 70 CPU-s here on a machine loaded to 4 or 5 cores, so the ten samples may need somewhat more
than 13.9 minutes in CI.
