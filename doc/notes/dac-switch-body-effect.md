# The DAC's switches starved the sources

In the first segmented draft the steering switches were 0.84 µm wide and 0.5 µm long, sized for
current alone. Their bulk is vdd and their source (the cell's tail) sits near 1 V, so the body
effect raised their threshold, and with the gate at 0 V they needed about 1.5 V of Vsg to pass
30 µA. The tails rose to 1.5 V at tt, the 20 µm sources were left 0.3 V and fell into triode, and
the nominal DNL was 3 LSB at every carry of 64 codes, with the LSB 6 % low.

We widened the switches and took them to minimum length (4/0.15 µm for a unary cell, scaled down
to 0.42/0.15 µm for bit 4 and below). The tails now sit at 1.06 to 1.12 V over the corners, set by
the switch's own Vsg rather than by V(ictl), so both states of a cell hold the same tail level. The
sources keep 0.65 V at ss_hot against a saturation voltage near 0.45 V, and the nominal DNL is
0.02 LSB.
