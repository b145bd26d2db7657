# Band table counted while the ring was still starting

Each band sweep of the model bench starts the ring in band 0 and counts every band over the last
12 ns of its 24 ns. The ring starts from its operating point with the foot at ground and runs 75 %
fast at first. The foot settles with a 13 ns time constant (tt), so band 0's count at 36 to 48 ns
read 2.4 % above the frequency it settles to, and band 1's at 60 to 72 ns 0.35 %. After a band
change on its own the frequency settles within 0.005 % in a few nanoseconds, apart from the slow
drift of the plates of the units switched off, so the counts of bands 2 to 15 were right.

Fix: band 0 is fitted to the settling, k0 + f t + a exp(−t/τ) from 20 ns on, and band 1 to the
same tail with band 0's τ. The other bands are counted as before. A longer band 0 was tried
first. Held for 96 ns, it moved bands 8 to 15 up by 0.1 %, because the plates of the units that are
switched off keep drifting for as long as the sweep has run, so the sweep keeps its timing.

At tt this lowers f_low_band from 0.4859 to 0.4726 GHz and changes no band the loop locks in.
