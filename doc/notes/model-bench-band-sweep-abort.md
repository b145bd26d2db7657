# Band sweep aborted at ff_cold

The model bench's first run at ff_cold stopped in the sweep at DAC code 0. ngspice reported
"Timestep too small; time = 1.2e-07 ... trouble with node ven_n#branch" at the change to band 4,
which fell on 120 ns exactly, then wrote the record so far and exited without an error. The bench
only noticed because band 4 had no edges in its count window.

The cause inside ngspice was not found. Moving the first band change from 48 ns to 48.37 ns, so
that the changes no longer fall on round times, let the same run finish (ff_cold, code 0, 73 s of
CPU). The bench also checks now that every sweep's record reaches its stop time, so an aborted
transient fails with its own message wherever it happens.

## Again on the extracted ring

With the drawn ring's extraction in every bench the same abort came back in the CI job at 21fb70f,
at ff_cold, code 0, at the band change of 168.37 ns (144.37 ns when the deck was run alone, and
code 768 stopped at the same change). Moving the times again would only move the problem. The same
deck ran through with gear integration, with a 10 or 15 ps step limit, and with reltol tightened
from 1e-3 to 1e-4. Gear's damping slowed the ring by 0.05 to 0.55 % at tt and ff_cold, so it is
not used. The tighter tolerance ran every code of the ff_cold band table through (five runs, 76 to
90 s of CPU each against about 65 s) and moved the band frequencies by -0.009 to +0.039 %, inside
the scatter of a 15 ns count. Every oscillator-core run that changes band (the model bench's band
table and the loop bench's band sweep) now uses reltol = 1e-4. Runs held at one band (the loop's
fit and the spur bench's gain runs) keep the default, because they have no such step.

The likely cause is the band change itself: the plates of the units switched off are left with
only their switch's junction and a few fF to ground, so their first cycles are clamped by the
junction, a stiff step that trapezoidal integration handles badly. That is also why the plates
drift afterwards (ring_plate_keeper in signoff/pending). It was not
proven.
