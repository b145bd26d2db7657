# Slip detection time held to one phase of the markers

The frequency_error case of the logic bench held the time from the first slip to lock low to 10.24
µs, two windows of 256 edges. It read 5.2 µs (10.2 µs after the error started), but only because the
detector happened to have taken its reference marker one edge late. In lock the markers sit on
reference edges, so the difference dithers between 0 and +1 or between −1 and 0 by the side on which
the reference marker was captured. A fast divider then needs to move more than one cycle to leave −1
at that phase and more than two at the other. A change elsewhere that moved the phase (a third gate
flop in the monitor, which shifted calibration by a tap cycle) read 15.4 µs after the first slip and
failed the case with the lock detector unchanged.

Fix: the case judges the time from the start of the error against the bound over both phases,
computed from its own error: lock must read low within a marker interval after the divider has moved
one or two cycles, 503 to 568 or 1,003 to 1,068 reference cycles at 0.2 % as the bench reads it. A
unit test walks the detector's rule marker by marker for both phases and every marker offset.
