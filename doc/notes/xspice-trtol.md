# XSPICE devices lower trtol for the whole deck

Any XSPICE `A` device in a deck (the bridges and d_cosim of the co-simulated logic) makes ngspice
print "Reducing trtol to 1 for xspice 'A' devices" and run the whole transient with trtol = 1 instead
of 7. The analog time step is then controlled more tightly than in the block benches, which have no
`A` devices. Setting `.options trtol=7` in the smoke deck did not help: the message and the reduction
stayed.

Fix: the control variable `xtrtol` sets the value used with `A` devices. With `set xtrtol=7` in the
`.control` block the smoke deck printed "Override trtol to 7 for xspice 'A' devices" and gave the same
results. A loop deck that co-simulates the logic should set it to the trtol of its block benches, so
the logic does not change the analog step control. Its effect on the transistor loop's run time has
not been measured here.
