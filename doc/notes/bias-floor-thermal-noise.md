# The floor's thermal noise

With flicker filtered and the floor 132 long fingers of standard PMOS, the floor's own thermal
noise was what was left: 8.2, 8.6 and 7.8 pA/rtHz from 1 to 10 MHz at tt, ss_hot and ff_cold. The
standard PMOS needs about 1.3 V of Vsg at 600 uA, so with 0.33 V of Vsd at ss_hot it had to run at
0.24 V of Vdsat, gm/I near 7. An estimate with a second-order closed loop at 1 MHz (K_i 0.74
MHz/uA, 0.9 GHz) put the floor at 1.25 to 1.31 ps and, with the DAC reference's 1.1 to 1.4 ps, the
bias mirrors at 1.67 to 1.90 ps against their 1.7 ps.

Fix: the floor and its diode are `pfet_01v8_lvt` (66 fingers of 8/4), which run at about 0.37 V of
Vdsat, gm/I near 5, and the floor's cascode gate (pcasr, filtered to pcasf) sits 0.1 to 0.17 V below pcas
so the floor keeps 0.47 V of Vsd at ss_hot. The floor reads 6.4, 6.8 and 6.0 pA/rtHz at 1 MHz, about
1.0 ps in the same estimate, and holds within 1 % up to V(ictl) = vdd - 0.63 V at ss_hot. Its
flicker rose (91, 53 and 188 pA/rtHz at 10 kHz), where the loop suppresses it.
