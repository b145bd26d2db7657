# Starting the vco bench from zero took microseconds

Started with `tran uic`, the vco bench began with the bias at zero. Its filtered ring floor (a
100 um res_high_po into a 30 x 30 um MIM cap) then needs hundreds of nanoseconds to settle, and each
of the 32 band and code runs would have needed as long.

Fix: the bench holds the three ring nodes with `.ic` and runs `tran` without `uic`. The operating
point then settles bias, DAC and V-to-I with the ring held, and the ring starts as soon as it is
released. In the lowest band the frequency measured after 5 ns matches the one after 25 ns within
0.003 %.

The ring bench later showed that 5 ns is too early in the upper bands. On release the ring's foot
(vgnd) jumps from 0 V to about 0.5 V and kicks ictl through the sink's gate-drain capacitance, and
ictl takes some 15 ns to recover. The vco bench now counts from 20 ns. At tt that moved the top of
band 15 from 2.019 to 2.005 GHz and the least overlap from 38.1 to 39.0 %.
