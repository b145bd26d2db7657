# Lock flag waited on the loop's own limit cycle

The first logic bench runs raised the lock flag 26.5 to 28.2 µs after the end of band search on
every start-up case, although the frequency was within 100 ppm after 13.6 to 14.8 µs. The lock
detector needs four clean intervals of 64 div edges in a row, and an interval with a run of equal
`late` longer than R_lock is not clean. At tracking gain the integral path's limit cycle makes runs
of 11 to 52 (median 24) in lock on the model, so with the reset value R_lock = 32 about one interval
in four failed and the count kept restarting.

Fix: R_lock resets to 64. That still rejects a loop held open off frequency, because a beat below
0.8 % makes runs over 64 and one above it slips within the four intervals. The flag now rises 21.4
to 22.4 µs after the end of band search. The bench's flag limit is the specification's 20 µs for
frequency lock plus the detector's own qualification of 320 reference cycles (6.4 µs), since the
flag can never come earlier than that after the frequency has settled.
