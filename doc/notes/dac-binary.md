# The binary DAC failed at its major carry

The first DAC was ten binary cells of 20 nA units (0.42/4 µm PMOS in weak inversion), chosen
because two unary top bits looked like little gain for seven more transistors. On the schematic its
worst DNL was 0.14 LSB. Under mismatch it was not: a weak-inversion unit has σ(I)/I near 12 %, so the
511 to 512 step had a σ near 4 LSB and went backwards in a good share of parts. The spur bench's carry
run saw a midscale step of up to 16 LSB over its ten samples. A code toggling between 511 and 512
also left a mean excess of 0.7 to 2.0 LSB, from charge kicked into the small shared gate line.

The fix is the segmented DAC: units of 0.84/20 µm in strong inversion at 0.24 µA, the three top
bits as seven unary cells of 128 units behind a thermometer decoder in the cell, seven binary bits
below. At every carry one unary cell now replaces the binary cells it displaces, so the step's error
comes from about 256 units and not from 1023. Over the ten samples of the `dac` bench, with the
ring's input diode at its 48 fingers of the scaled control node, the worst DNL around the carries is
0.09 to 0.31 LSB. The gate line now carries over 100 pF of source gates, and the 511/512 toggle's
mean excess fell to 0.25 LSB.
