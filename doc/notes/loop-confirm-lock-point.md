# The confirm runs placed their offset from the wrong point

The first confirm runs put the reference edge a fixed 150 ps ahead of the predicted divider edge
and judged whether that offset shrank over ten reference cycles. Two things were wrong.

In lock the edges do not sit at zero offset. The detector centres them at its own offset, which
the settling run measures (−41 ps at tt in integer mode). In fractional mode the modulator also
moves every divider edge, and because it restarts at closure while the first cycle after closure
still counts n_int, its displacement averages −0.38 VCO cycles (−464 ps) at N = 16.38. The
fractional run therefore started about 180 ps early of its lock point, and its offset, less the
modulator's motion, grew towards the lock point and was reported as a fault.

The fractional run also ran 89 cycles, because it waited for two direct steps between 15 and 16.
The fourth divider cell's hazard is any crossing of 16, which the sequence first makes at its
ninth and tenth updates.

Fix: the lock point is the settling run's mean offset less the modulator's mean displacement from
the model sequence, the reference is placed 300 ps late of it, the judged error is the offset less
the modulator's motion and the lock point, and the fractional run lasts until the ratio has crossed
16 twice.
