# Band sweep aborted at ff_cold

The model bench's first run at ff_cold stopped in the sweep at DAC code 0. ngspice reported
"Timestep too small; time = 1.2e-07 ... trouble with node ven_n#branch" at the change to band 4,
which fell on 120 ns exactly, then wrote the record so far and exited without an error. The bench
only noticed because band 4 had no edges in its count window.

The cause inside ngspice was not found. Moving the first band change from 48 ns to 48.37 ns, so
that the changes no longer fall on round times, let the same run finish (ff_cold, code 0, 73 s of
CPU). The bench also checks now that every sweep's record reaches its stop time, so an aborted
transient fails with its own message wherever it happens.
