# Mismatch of a multiplied device follows mult, not m

The kit draws one threshold offset for each instance of a transistor and scales it by
1/√(l·w·mult), where mult is a parameter of the kit's subcircuit that defaults to 1. The instance
multiplier m copies the devices but leaves mult at 1, so a source written as 128 units with m=128
alone gets the offset of a single unit, applied to all 128 at once. In a mismatch sample its
σ(I)/I is then √128 times too large. With m alone, the `dac` bench (into the ring's input diode
of 48 fingers) read a worst DNL of 1.1 to 3.1 LSB over its ten samples, against 0.09 to 0.31 LSB
with mult given.

Every source and the dump diode of the DAC now give mult with m (`m=128 mult=128`), as the kit's
own schematic netlists do, so each instance draws the offset of its whole gate area. Other blocks
that rely on m for matched devices are simulated the pessimistic way until they do the same.
