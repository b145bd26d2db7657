# Starting the vco bench from zero took microseconds

Started with `tran uic`, the vco bench began with the bias at zero. Its filtered ring floor (a
100 um res_high_po into a 30 x 30 um MIM cap) then needs hundreds of nanoseconds to settle, and each
of the 32 band and code runs would have needed as long.

Fix: the bench holds the three ring nodes with `.ic` and runs `tran` without `uic`. The operating
point then settles bias, DAC and V-to-I with the ring held, and the ring starts as soon as it is
released. In the lowest band the frequency measured after 5 ns matches the one after 25 ns within
0.003 %.
