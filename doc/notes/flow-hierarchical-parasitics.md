# Final extraction without parasitics on a fifth of the nets

## What happened

Once the flow bench read hold as the worst over both corners, the hierarchical flow (the adder
choice of `SWAP_ARITH_OPERATORS` with `OPENROAD_HIERARCHICAL`) read −0.357 ns of hold at the slow
corner, on `pwdata[0]` into bit 0 of eight APB registers. Global routing had estimated the same path
at +0.37 ns. The other `pwdata` bits had a hold buffer and passed.

## Cause

`report_parasitic_annotation` after the flow's own `read_spef` found 1,966 drivers with no
parasitics, and a fresh extraction in a separate OpenROAD session found the same. Every such net
touches a cell inside a kept module (the wrapped adders and their neighbours), whose names carry the
hierarchy. The SPEF names the net at the top with the leaf pins inside the module, while the timer
keeps those pins on the module's own port net, and it leaves the whole net without parasitics, timed
as a bare wire. `net1033`, the `pwdata[0]` buffer's output, reads 0.046 pF in the SPEF and no wire
capacitance in the timer. The slack the flow reported in hierarchical mode, setup as well as hold,
was therefore read partly without wires.

## Fix

The logic is synthesised flat. The platform's `ADDER_MAP_FILE` maps every adder onto a ripple chain
of full-adder cells, and turning it off leaves Yosys's own prefix (Brent-Kung) adders to ABC, which
meets setup at div_clk without the adder choice: +0.14 ns at the floorplan against −3.12 ns for the
ripple chains. Synthesis fell from about 4 minutes to 30 s. The corner report now also counts the
drivers with a load that the extraction left unannotated, fully or in part, and the flow bench fails
unless both counts are zero. The clock tree's dummy loads and the spare output of each tie cell
drive no net and are not counted. The flat run reads 0 and 0, with setup met by 0.1724 ns and hold
by 0.0901 ns, the worst of both corners.
