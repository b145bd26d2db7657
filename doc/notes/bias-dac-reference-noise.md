# The DAC reference sink passed the core's noise through its cascode

The DAC multiplies its reference sink's noise by the ratio of its output to the reference, about 6
at the lock code of N = 18 and 7 at N = 20, so the sink must stay near 1 pA/rtHz. The first
cascoded sink (two 8/8 units, no degeneration) read 3.9 pA/rtHz at 1 MHz at tt, and the core's NMOS
pair led it. The sink ran at 0.23 V of Vds, at the edge of saturation, so its output conductance
was high and the noise on the cascode's gate (ncas, a diode fed from the core) reached ib_dac.

Fix: the diode, the sink and the buffer's y sink are 8/4 units with 0.22 V of degeneration
(res_high_po, about 11 kOhm per 20 uA), which also puts the thermal floor near the resistor's
4kT/R. Their cascodes get their own gate, ncas2, 0.35 to 0.5 V above ncas, so the sink keeps 0.3 to
0.46 V of Vds.
The sink now reads 1.19, 1.25 and 1.15 pA/rtHz at 1 MHz at tt, ss_hot and ff_cold. Raising the
degeneration to 0.33 V bought only 6 % in jitter and cost too much: the DAC diode rose to 1.2 V,
where its lvt cascode leaves saturation at ss_hot, and the y sink's drop raised vref's impedance at
20 MHz to 132 ohm at ss_hot, so it stays at 0.22 V.
