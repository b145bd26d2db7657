# Detailed routing crashed on the antenna diodes

## What happened

To run pin access once, detailed routing was given `-no_pin_access` through `DETAILED_ROUTE_ARGS`,
so it takes the access points that global routing stored in the database. The first detailed
route passed with no violations, then the flow's own antenna repair added 12 diodes and routed
again with the same arguments. OpenROAD stopped on a failed assertion in its pin-access vector.

## Cause

A diode added by the repair after detailed routing has no access points in the database. The flow passes
`DETAILED_ROUTE_ARGS` to the reroute as well, so nothing searched access for the new diodes.

## Fix

The flow's repair after detailed routing is turned off (`SKIP_ANTENNA_REPAIR_POST_DRT`), and a
hook after detailed routing repeats it with the same arguments less `-no_pin_access`. The reroute
therefore searches pin access again, which costs 3 to 11 CPU minutes depending on the placement and
the machine's load. The flow's repair after global routing is replaced by one with a margin of half
the antenna ratio, by jumpers and diodes, while global routing's own pin access is still in memory
and covers the new diodes. Three or four nets still needed a diode after detailed routing in every
run, long met2 and met3 runs that global routing had estimated far below the limit, so the reroute
runs every time and took 8 of the committed run's 35.5 CPU minutes.
