# Monitor window set on observed readings raised the flag

The first run of the window case locked the model at N = 18, read three counts over a 512-cycle
gate (576 each) and set both limits of the window to 576. A later count read 577 and raised the
flag. The gate lasts a whole number of tap cycles at N = 18, but the model's phase noise moves a
tap edge across the gate's synchronised edge now and then, so a locked reading can be one above or
below G·N/16 whatever the first few counts showed. The same run also found that the bench gave up
waiting for the first count after it wrote MONITOR_GATE, because it waited for the new gate's
length and the count in progress still ran over the old 2,048 cycles.

Fix: the limits sit on the extreme readings that lock allows, G·N/16 ± 1, and "just outside" is
one count beyond them. The inclusive limits with a reading exactly on each of them are checked in
the Icarus testbench, whose ideal tap gives two known readings. The bench now waits for every
count as long as the longest gate.
