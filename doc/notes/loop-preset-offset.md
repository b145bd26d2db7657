# The integer loop ends 15 codes below its open-loop preset

In the CI run of the whole transistor loop at tt (integer N = 18), the open-loop counts at DAC codes
256 and 768 gave K_dac = 0.181 MHz/LSB and a preset of 376. Closed, the loop settled at code 361, and
it took until 2.7 µs after closure to get there because the high gear ends at the first reversal of
`late` and tracking gain is slow. The bench judges from 1.0 µs after closure, so the integer rows read
248 ppm and the phase figure was void (the code moved 5.6 LSB in the judged window). ss_hot shows the
same with a 10-code offset. The fractional case settled at 1.3 µs and met its row (33 ppm).

The proportional path is not the cause. A bench of bias, PFD, pump and V-to-I with zero skew moved
vp by 0.6 mV and the ring current by 30 nA when the PFD was enabled, which is worth about one code. A
DAC code toggling every update gave the same frequency as its static mean. The likely cause is the
second open-loop count, taken 100 ns after a 9-bit step of the DAC code: the DAC's shared gate line
settles with a time constant near 80 ns after such a step, so the second frequency reads low, K_dac
reads about 12 % low, and the interpolated preset lands high. The next attempt is to let the DAC settle
for 300 ns before the second count and to count nearer the expected preset, and to wait longer before
the judged window if the gear still ends early.
