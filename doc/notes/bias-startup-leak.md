# Bias start-up device stayed partly on at ff, -40 °C

In the first bias the start-up sense node was pulled up by a 0.42/8 PMOS and pulled down by a 1/1
NMOS on the core's NMOS gate. After a supply ramp at ff and -40 °C the sense node settled at 0.68 V,
so the kick device kept pulling on the PMOS gate and the output currents read 9.4 µA where the
core alone gives 8.2 µA (nominal resistors).

The pull-down was too weak against the pull-up at that corner. It is now a 4/1 device, the same
unit as the core, and the sense node sits below 20 mV at every corner and crossing tried (tt, ss
and ff at both temperature ends, 100 ns and 100 µs ramps).

A longer pull-up (0.42/20) was tried first. The kit's `pfet_01v8` model at that size fails BSIM
parameter checking at ss (Pclm negative) and aborts the run, so we stay at L = 8 µm there.
