# Closed runs place their own reference edge

The confirm and step runs close the whole deck at the lock point, so their first reference edge must
sit a given offset ahead of a divider edge that only the whole deck can tell, 300 ns after its start
from the operating point. A separate probe run used to simulate those 300 ns open at the settled
code and hand the edge on. Every closed run then repeated the same 300 ns. The probes were 0.6 µs of
the 3.39 µs of whole deck at tt and 0.3 of the 0.8 µs at ss_hot and ff_cold, about 470, 260 and
290 CPU-s in the CI job at 0024459, and the probe sat on the longest chain of the sign-off.

Each closed run now pauses itself at 300 ns (`stop when` in its control block), measures the first
five divider edges of the 120 ns before the pause, fits them with a line and takes the first edge the line predicts at least 6 ns
after the pause. Its reference, closure and modulator enable were written for a nominal first edge
one period later, and they are moved by the difference with `alter` on their PWL and PULSE vectors
before the run resumes. The times are moved as vectors, because the control language's text
substitution (`$&`) keeps six digits and would round a 1 µs edge to a picosecond or worse. The run
prints the edge it placed, and the bench reads it from the log and checks it against the first
reference edge of the record (within 30 ps, behind the pin's 100 Ω).

The two runs of the step pair place their edges independently, from the same 300 ns, and must agree
to a picosecond. The unit test `tests/test_loop_placement.py` runs a toy deck with a divider of
known phase through the same control lines and checks the placed edge to 0.2 ps, the moved closure,
and a reset written before the pause that must not move.
