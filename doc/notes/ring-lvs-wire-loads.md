# LVS refused the ring's wire loads

The first LVS of the drawn ring failed before any device was compared, because `spice/ring.spice`
still carries its `Cw_` capacitors. They are ideal elements standing in for wires that are now drawn,
and nothing in the layout can match them.

For a while the main configuration still simulated the schematic, so `make layout` wrote a copy of
`spice/ring.spice` without the `Cw_` lines for LVS. Now every bench simulates the extraction, the
loads are gone from `spice/ring.spice` itself, and LVS matches the layout against that file.
