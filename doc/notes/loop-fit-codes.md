# Five fit codes broke the fractional settling run

To save CPU, the loop bench's fit runs were cut from nine DAC codes to five (0, 256, 512, 768 and
1023), after a leave-one-out check on the nine-code curve of band 9 at tt had shown linear
interpolation within 0.04 % between five points, about 0.2 LSB. The CI job at 0024459 ran with five.
The integer case read 10.6 ppm (9.6 with nine codes at tt) and the model comparisons held, but the
fractional settling run read 183 ppm against its 100 ppm row. Its code stayed at 361 ± 0.5 LSB, and
its 1 µs frequency error left the 100 ppm band 5.06 µs after closure, inside the judged window.
With nine codes the same run had read 14.7 ppm, and in the job at 5ba2b01 26.8 ppm.

The cause is not shown yet. The d_osc table is piecewise linear between its codes, so five codes
give the fractional loop, whose modulator dithers the DAC code and the ratio at every update, a
coarser curve near code 361 than nine do.

Fix: the fit runs are back at nine codes, which costs about 100 CPU-s a case.
