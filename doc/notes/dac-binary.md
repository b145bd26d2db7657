# The DAC is binary, not segmented

The plan asked for a segmented DAC. Every cell needs its own inverter so that both steering switches
swing rail to rail, which is what keeps the tail node still, so a cell costs five transistors. Ten
binary cells with their weights set by the instance multiplier come to 52 transistors. Two unary top
bits would add about seven more and only cut the midscale step error by √2, while every transistor
costs simulation time in the whole-loop run.

We kept the binary DAC. On the schematic its worst DNL is 0.14 LSB over corners. Mismatch has not
been simulated, and the 20 nA unit sources run in weak inversion, so the midscale DNL under mismatch
will be much larger and is still to be measured. A code toggling between 511 and 512 at every update
also leaves a mean excess of 0.7 to 2.0 LSB, from charge kicked into the shared gate line of the
sources. The integral path absorbs both as a shift of its code, but they add to the limit cycle at a
major carry.
