# Detector decision read too early by the model bench

The first bisection of the detector's threshold read `late` 1 to 2 ns after the deciding div
edge. Close to the threshold that window caught `late` halfway between the rails and the run
stopped. The waveforms showed why. With div a few picoseconds later than the threshold, `late`
falls at the div edge and only rises again nanoseconds later: 1.3 ns after the edge at 6.2 ps
from the threshold, 4.4 ns at 5.4 ps, 5.6 ns at 0.4 ps, 7.8 ns at 0.1 ps and 9.1 ns at 0.03 ps,
while at 6.5 ps it does not dip at all (tt, schematic). Both StrongARM
outputs fall together before they part, both SR inputs are then high, and the NOR latch holds both
of its outputs low until the StrongARM resolves. On the other side of the threshold `late` is
already low, so nothing shows.

The bench now reads `late` 14 to 15 ns after the deciding edge, just before the next div edge,
where `integ` samples it. The dip is still a finding for the detector, because the block interface
promises `late` valid 0.6 ns after the rising div edge.

A skew sweep that alternated the decisions also showed that the threshold depends on the history.
After decisions a few picoseconds either side of the threshold, +2 ps read low, +1 ps high and
+0.3 ps low again, so no single bisection describes the detector in lock. The bench now bisects
three times: after a low decision 1 ns off (threshold −43.58 ps at the pins, tt), and after a low
and after a high decision 1 ps off that threshold (−42.77 and −43.56 ps). Each near history starts
from a far decision of its own sign, because the state the detector powers up in moved the next
threshold by more than 1 ps. The offset is the mean of the two near thresholds and the aperture
is the spread of all three (0.80 ps) taken as a uniform spread, 0.23 ps rms.

The pins' threshold of about −43 ps (div ahead of ref) follows from the pins' edges, the reference
through 100 Ω and div_clk from a logic driver as in the loop bench's settling run, where the loop
locks with the divider 40.8 ps ahead. The detector's own bench, with identical drivers on both
inputs, reads +1.8 ps.

The spread depends on the time step. With a 200 ps step limit in place of 50 ps, the three
thresholds read −43.67, −43.59 and −43.59 ps, a spread of 0.08 ps, so the history spread at 50 ps
is not shown to converge. The bench keeps 50 ps, and the aperture it reports should be read with
that caveat.
