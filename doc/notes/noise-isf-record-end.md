# The impulse-sensitivity run lost an edge at the record's end

The CI job at 21fb70f stopped the model bench at ss_hot in the noise bench: the reference ring and
one kicked copy had 384 and 383 rising edges. No edge was lost inside the run. The kicks had left
that copy lagging the reference, and its last edge fell just after the record's end while the
reference's fell just before it. The copies are paired edge by edge, so the counts must agree.

Fix: the reference's edges are taken up to one period before the record's end, and each copy's up
to half a period after the reference's last one. A copy never leads or lags by more than a quarter
cycle (the bench checks it), so every reference edge keeps its partner and no other edge comes in.
A lost edge inside the run still fails. With the fix the model bench ran through at ss_hot
(jitter 19.9 ps, an estimate from simulated sensitivities and device noise).
