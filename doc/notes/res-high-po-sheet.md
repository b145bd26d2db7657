# res_high_po is about 370 ohm per square

The pump's dummy-node divider was first drawn as two res_high_po of 0.35 µm by 14 µm, expecting
80 kΩ each. An operating point gives 14.9 kΩ for that size (tt), about 1.06 kΩ per µm of length at
w = 0.35 µm, so the divider drew 60 µA. The resistors are now 75 µm long (about 80 kΩ). Size every
res_high_po from a simulated value, not from the sheet resistance of the kit's higher-value poly.
