# The noise bench's gain fit stopped on a creeping ring

With the ring's 48-finger diode and the plate keepers, the model bench stopped at tt and ff_cold in a
CI job at b1fad30: the gain run's fit of the ring's settling from 20 to 50 ns still drifted by 106
and 176 ppm at its end, over the bench's 100 ppm limit, so no jitter, bandwidth or lock time came out
at those corners. The ring now creeps by 100 to 200 ppm after its start with a time constant near
60 ns, which the 30 ns window could not tell from a clock that never settles.

Fix: the fit window runs from 20 to 120 ns. The fitted time constant then sits well inside the
window and the drift left at its end is under the limit at every corner. Each gain run took 31 to 42 s of CPU
in the release run at b5a85cb, on a loaded machine. The carrier itself comes from the unkicked
reference copy of the impulse-sensitivity run, and K_i from the difference of two copies that creep
alike, so neither figure is moved by the creep.
