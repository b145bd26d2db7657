# ngspice control-block vectors in the characterisation decks

Two slips cost runs while writing the decks in `benches/char/`.

A `meas` result named like a node (`vref`) reads back the node's vector, not the measurement, so
the deck printed 0 V for vref. Every measurement vector is now prefixed `m_`.

Vectors belong to the plot of the analysis that made them. After a `dc` sweep, an `ac` run opens a
new plot and the constants and counters made before it are gone. The vtoi deck copies the dc
results into shell variables with `set` before it starts the ac run.

A failed `meas` leaves an existing vector untouched, so each one is preset to -1e30 and tested
afterwards, and no figure is printed unless every measurement was taken.
