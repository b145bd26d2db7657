# KLU taken out of the loop bench's decks

KLU, ngspice's sparse solver, ran the whole deck about 11 % faster and moved its edges by tens of
femtoseconds against the default solver, so the loop bench took it for the whole deck and for the
open counts on the oscillator core.

In the first loop bench at ss_hot with it, the open count at code 256 failed its operating point:
dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to its
transient operating point, which had run 17 CPU minutes when the run was stopped. The same deck,
copied and rerun five times (with and without nice, in and out of its run folder), found the point
by true gmin stepping in about 13 s every time, and so did the deck without KLU. We could not make
the failure happen again, so its cause is not known.

Fix: the decks run with the default solver again, as every CI job before this one did at every
corner. The 11 % is given up until a failure of this kind can be reproduced and understood.
