# Monitor compared a count with a window written during its gate

The monitor compared each finished count with MONITOR_WINDOW as it stood at the end of the gate.
Changing the gate from 2,048 to 1,024 cycles takes writes of the gate and of a halved window, and a
2,048-cycle count still running when the halved window was written ended far above it and raised a
false flag. A window narrowed halfway through a gate was likewise applied to a count that mostly
ran before it. The flag followed the last count only, so a short excursion was gone by the next
read of STATUS.

Fix: the window is latched when a gate begins and the count is compared with that copy, so a write
acts from the next gate. The flag is sticky until a 1 is written to STATUS.monitor_flag. We
reprogram the gate by opening the window first, then writing the gate and the new window, which
leaves no count to be judged against a mismatched pair. A copy of the monitor with the compare
against the live window fails two checks of the logic bench's window-write case.
