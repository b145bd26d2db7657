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

## The phase left open

The bound over both phases has a cost. A window wrongly widened to ±2 moves every slip one cycle of
drift later, and the later of the two bounds catches that whenever the detector had the phase that
needed one cycle. With the window at ±2 the fast case read 1,021 cycles and passed in the two-cycle
window. Only the slow case failed, because it had the other phase and its 30 µs run ended before
the slip.

## Cases with the reference marker's phase fixed

Four lock_detector cases now set the phase themselves. After lock the divider is replaced by ideal
edges at the exact ratio, 1 ns after or 1 ns before the reference edge (`reference_offset_ps`), far
outside the synchroniser's 20 ps aperture. A slip in integ's high gear only restarts the detector's
count, so integ is opened through the override, which raises the gear, and the divider swallows four
cycles. The detector slips without a loss (the sequencer stays closed) and takes the next marker,
1 ns from its edge, as its reference. Then integ is closed again with `late` alternating, the gear
drops, and lock rises on four clean intervals with the difference at 0. Four swallowed cycles
leave a difference of −1 to +1 outside a window of up to ±2, so the same steps hold for a widened
detector too.

The error then starts from an edge at that offset. A fast divider must move back to the edge
before its marker and one cycle more to read −2, and a slow one forward to the edge after and one
cycle more. At a phase φ of a cycle after the edge that is 1 + φ cycles fast and 2 − φ slow, so each
case has a single bound a marker interval wide. A window of ±2 needs one more cycle, 500 reference
cycles later at 0.2 %, and lands outside it. A marker less than 20 ps ahead of an edge may be taken
at the next one, which widens the bound by the drift over 20 ps (half a reference cycle at 0.2 %).

| case | error | offset | bound (reference cycles) | product | window ±2 |
| --- | --- | --- | --- | --- | --- |
| frequency_error_reference_late | +0.2 % | +1 ns | 528 to 593 | 572 | 1,083 |
| frequency_error_reference_early | +0.2 % | −1 ns | 978 to 1,043 | 1,020 | 1,531 |
| frequency_error_slow_reference_late | −0.2 % | +1 ns | 978 to 1,043 | 1,024 | 1,537 |
| frequency_error_slow_reference_early | −0.2 % | −1 ns | 527 to 593 | 576 | 1,089 |

The product's readings are from the logic bench at tt, and the ±2 readings from a copy of the lock
detector with the window widened (the deliberate test bug `logic_slip_window_wide`), in which all
four cases fail. A unit test walks the rule for both errors and both sides at every marker offset,
with and without the aperture, and checks that a ±2 window falls outside every bound. The four
cases cost 0.7 to 1.3 CPU seconds each, and the whole bench 200 CPU seconds.
