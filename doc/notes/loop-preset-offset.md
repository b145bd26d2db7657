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

The settling run, with a behavioural ring read through its input current, settles three codes
below the preset (370 at tt), close to the pump's net charge at zero skew: a scratch run of bias,
PFD, pump and V-to-I into a held control node (not kept in the project) added 0.11 µA, about five
codes, when the PFD ran at zero skew. The whole transistor loop of `make loop` still settles at 359, 14 codes below. The
difference lies in the transistor ring, and the likely cause is the bank's switched-off plates,
which have no DC path and drift for microseconds after the ring starts, so the ring speeds up while
the loop runs (`signoff/pending`, ring_plate_keeper).

Fix in the bench: the settling run closes from the preset and runs 4 µs before its 2 µs judged
window, and prints the lock time after closure. The whole-loop run of `make loop` waits 3.2 µs and
locked 2.4 µs after closure at tt, inside the plan's 3 µs of acquisition.
