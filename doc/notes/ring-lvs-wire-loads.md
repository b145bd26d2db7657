# LVS refused the ring's wire loads

The first LVS of the drawn ring failed before any device was compared, because `spice/ring.spice`
still carries its `Cw_` capacitors. They are ideal elements standing in for wires that are now drawn,
and nothing in the layout can match them.

The main configuration still simulates the schematic in its benches, so the loads stay in
`spice/ring.spice` until the extracted ring takes its place there. `make layout` now writes
`build/layout/ring.spice` beside the GDS, which is `spice/ring.spice` with the `Cw_` lines dropped,
and the ring's own configuration matches the layout against that copy. Every device, port and
size is still the schematic's, and the row simulates the extraction with its drawn wires.
