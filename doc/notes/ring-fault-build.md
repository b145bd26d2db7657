# The ring's layout fault could no longer be built

Once `make layout` extracted the ring for the merged netlist, it could not serve as the build of
the layout fault (`ring_switch_via`). The fault floats the plates of bits 0 and 1, so
`signoff extract` reports the mismatch and exits 1, `make layout` stops, and the fault would count
as a crash rather than a catch.

The GDS now has its own target, `make gds`, which `make layout` runs first, and the fault rebuilds
only the GDS. LVS then judges the faulted GDS and fails as intended. The merged netlist left in
the fault's copy of the build is the clean one, which LVS does not read.

We also tried to give the ring's own configuration the merged netlist through `extracted`. With
that key set, `signoff extract` writes the project's netlist in place of Magic's, and fails when the
file is not there yet, so `make layout` would have nothing to merge from. `signoff/ring.toml`
therefore keeps Magic's own extraction, and its row is judged on that netlist.
