# Model against the transistor loop on a phase step

The step figure is the difference of two whole-deck runs from one start, with and without a 200 ps
reference step 300 ns after closure, and the model repeats both runs. The first comparison read 38 %
of the step at tt (before the ring and bias mends), with the model ringing where the transistors
relaxed smoothly.

The cause was the detector's history, not the loop gains. Both transistor runs start 250 ps late, and
in the run without the step the detector had already changed its decision and stayed low through the
whole microsecond after the step, exactly as in the run with it. The integral path therefore moved
the same way in both runs and dropped out of the difference. The model started from the settling
run's lock offset with its detector at the block run's threshold, came back to its own lock point
before the step and took different decisions in its two runs, so its difference carried an integral
response that the transistors' did not.

The whole deck's detector also changes its decision about 18 ps away from where the settling deck's
does (−22 ps against −40 ps at tt), because its div_clk comes from the transistor divider rather
than from a logic driver.

We now start the model from the transistor run's first closed offset, and set its detector threshold
to the offset where the whole deck's decision first changed (`decision_threshold`, midway between the
two cycles around the change). With the same decisions before the step, the model reads 12 % at tt.
The model still leaves out the control node's pole near 15 MHz that the ring's 4 µm input devices
add, and late in the microsecond its decisions part from the transistors' again.
