# The integer loop ends below its open-loop preset

In the first whole-loop run at tt (integer N = 18), the open-loop counts at DAC codes 256 and 768 gave
K_dac = 0.181 MHz/LSB and a preset of 376. Closed, the loop settled at code 361, and it took until
2.7 µs after closure to get there because the high gear walks 0.2 LSB an update and tracking gain
is slow. The bench judged from 1.0 µs after closure, so the integer rows read 248 ppm and the phase
figure was void (the code moved 5.6 LSB in the judged window). ss_hot showed the same with a
10-code offset. The fractional case settled at 1.3 µs and met its row (33 ppm).

We first blamed the second count, taken 100 ns after a 9-bit DAC step. Counting 300 ns after each
step moved the second frequency by 0.06 % and K_dac from 0.181 to 0.1813 MHz/LSB, so the preset
moved by three codes only (373). The count was not the cause.

The offset comes from closing the loop. The confirm run holds the whole deck open at the settled
code 364 and measured 898.15 MHz there, 2,060 ppm below the target, which is what the open-loop
K_dac predicts for nine codes under the preset. With the PFD and pump running, the same code gives
900 MHz, so the running proportional path adds about nine codes' worth of control current in
integer lock. At N = 16.38 the settled code is within one code of its preset, so the extra current
depends on the pump working near zero skew. Its source in the pump or V-to-I is not found yet.

Fix in the bench: the settling run closes from the preset and runs 4 µs before its 2 µs judged
window, and prints the lock time after closure (2.7 µs at tt), which lies inside the plan's 3 µs of
acquisition. The whole-loop run of `make loop` waits 3.2 µs.
