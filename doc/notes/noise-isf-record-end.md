# The impulse-sensitivity run lost an edge at the record's end

The CI job at 21fb70f stopped the model bench at ss_hot in the noise bench: the reference ring and
one kicked copy had 384 and 383 rising edges. The kicks leave a copy up to a quarter cycle off the
reference, so near the record's end one copy's last edge can fall just after it while the other's
falls just before. The copies are paired edge by edge, so the counts must agree. The same run
passes with the fix below, whose quarter-cycle check would still catch an edge lost inside the run.

Fix: the reference's edges are taken up to one period before the record's end, and each copy's up
to half a period after the reference's last one. A copy never leads or lags by more than a quarter
cycle (the bench checks it), so every reference edge keeps its partner and no other edge comes in.
With the fix the model bench ran through at ss_hot
(jitter 19.9 ps, an estimate from simulated sensitivities and device noise).
