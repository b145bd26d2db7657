# The settling run's ring read the wrong control voltage

The first settling runs drove `d_osc` from V(ictl) through a curve fitted on the oscillator core at
seven DAC codes. The curve is steep (about 9 MHz per millivolt at tt), and the fitted voltage was the
mean of V(ictl) with the ring running, whose sink couples every edge into the node. The fixture's
diode carries no switching ring, so at the same current it sat a fraction of a millivolt away. At
tt the settling run locked at code 360 where the whole deck, held open at that code in the confirm
run, ran 2,600 ppm slow, and the confirm's phase offset grew instead of shrinking.

A second slip made it worse: the open run's second count is at code 768, above the highest fitted
code, and `np.interp` holds the last value instead of extrapolating, so the correction onto the
whole deck was off by 2,000 ppm at that end.

Fix: the fit deck puts an ammeter between the control-node sources and the ring, the fixture
senses the current into its diode, and `d_osc` reads that current (10 kV/A). The same code draws the
same current in every deck. The fit runs also include the two trim codes, so the correction needs no
extrapolation. At tt the fitted curve then agrees with the whole deck's two counts within 930 and
215 ppm before correction, and the settled code moved from 360 to 370.
