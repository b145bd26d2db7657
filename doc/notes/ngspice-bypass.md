# Device bypass gives a wrong oscillator

While looking for CPU in the oscillator decks we tried ngspice's `.options bypass=1`, which skips
the model evaluation of a device whose terminal voltages moved less than the tolerances. Most of the
bias and DAC devices hold static nodes, so it looked like a free 20 %. A fit deck of the oscillator
core at tt (band 9, DAC code 512) ran in 27.5 CPU-s against 34.3, but the core oscillated at
1.854 GHz with 2.99 mA at ictl, where the same deck without bypass gives 0.895 GHz and 0.98 mA.
The bypassed devices keep stale currents and charges through the kit's model, so the operating
point itself is wrong.

Fix: no deck uses bypass. The CPU of the decks is cut by running less, not by skipping evaluations.
