# DAC code changes moved charge into ictl

With the dump switches draining to vss, the cell's tail node sat at a different voltage in its two
states, because a short switch's source voltage depends on its drain voltage (0 V for the dump,
0.8 V for ictl). The tail of the upper cells carries the junction capacitance of hundreds of source
units, so every code change moved C·ΔV of charge into or out of ictl. Toggling 511 and 512 every
10 ns, the mean output was 35 LSB above the mean of the two static levels with 0.15 µm switches,
and 2 LSB with 0.5 µm switches.

The dump now goes into an NMOS diode that holds it near the ictl level, and the switches are
0.5 µm long. Both tail levels agree within a few millivolts and the error at the 511/512 carry is
about 1 LSB at one code change per reference cycle (the `dac_dyn` deck). Toggling only the LSB
gives an error below 0.01 LSB. Shorter or smaller upper switches and a faster inverter were tried
and did not help, so the remaining error is not the switch overlap.
