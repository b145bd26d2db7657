# The spur bench ran its mismatch samples in a fixed band

The first spur bench took the band at N = 18 from each corner's band search (8 at tt) and placed
the DAC at the lock code found by interpolating the oscillator's frequency at codes 256 and 768.
At nominal tt the lock code is 369.6. Under mismatch the ring and its floor current move by more
than a third of a band. Sample 1 locked at code 630.8 and sample 3 at 816.9, and sample 2 read a
lock code of −90.9 in band 8, so its run stopped although the chip's band search would simply have
chosen band 7.

Fix: a lock code below 64 or above 959 steps the band toward it and repeats the two counts, at
most twice, and the bench prints the band it used. A sample that needs more stops the run, as the
sequencer's error state would.
