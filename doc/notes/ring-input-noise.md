# The ring's input diode set its phase noise

The first jitter estimate at tt (band 8, DAC code 373) gave the ring L(1 MHz) = −82.5 dBc/Hz at
0.90 GHz, against −94 dBc/Hz at 1 GHz for its 6 ps share, and 31 ps of the loop's jitter. Like
every random jitter figure of the project it is an estimate from simulated sensitivities and device
noise. By device the input diode gave 29 ps, the sink 10 ps and the three stages 3 ps together.

The stages hardly matter. The diode does, because the sink mirrors its current 8.5 times into the
stages, so the diode's own noise current moves the frequency exactly as control current would
(K_i = 9.1 MHz/µA). At L = 1 µm the kit's nfet_01v8 has its flicker corner near 2 MHz at 79 µA, so
the diode alone gave −83 dBc/Hz at 1 MHz. The note on the stages' channel length expected the long
sink to carry the flicker that matters, but referred to the control current the sink's noise is
8.5 times smaller in power than the diode's.

Fix: the diode and the sink are 4 µm long at the same width and multiplier, so they still match.
At a fixed current the flicker current falls with L squared, and the higher overdrive lowers gm,
so the thermal part falls too. A scan of the diode alone at 79 µA gave 11.1, 5.3 and 4.6 pA/√Hz at
1 MHz for L = 1, 4 and 8 µm at tt. V(ictl) rises from 0.71 V to 0.82 V at tt and to 0.87 V at
100 µA at ss_hot, still below the 1.0 V that the sources need. The ring runs about 7 % faster at
a given control current, so the lock point at tt moves from band 8 to band 7. The sink's gate now
loads the control node with some 8 pF, which puts the node's pole near 15 MHz instead of above
100 MHz.

At the new lock point (tt, band 7, code 480, 0.907 GHz) the ring reads L(1 MHz) = −89.1 dBc/Hz
and 12.6 ps, of which the diode gives 11.5 ps, the sink 4.4 ps and the stages 2.4 ps. The vco bench
still meets its rows at every corner, with the least band overlap at 35.2, 28.7 and 37.8 % at tt,
ss_hot and ff_cold (39.0, 39.4 and 43.0 before), and the ring bench reads 71.3 % at tt.

This does not bring the ring to its share. Even at L = 8 µm the diode leaves about 4.4 pA/√Hz of
thermal noise at 79 µA, and −94 dBc/Hz would need an overdrive near 0.4 V, which the 1.0 V ceiling
on V(ictl) does not leave. The relative noise of the control current falls in proportion to the
current, so a larger I_ctl (with its floor, V-to-I and DAC scaled alike) is the fix that remains.
