# pfd_en late at the pin after the clock tree

## What happened

After clock-tree synthesis `pfd_en` missed its 3 ns from the div edge by 0.13 ns (hierarchical
run) and 0.23 ns (flat run) at the slow corner, and the repair could not mend it. The path is
the div_clk tree (1.5 to 1.6 ns), the `closed` flop of the settings crossing (0.8 to 0.9 ns), an
inverter, a NOR and the port buffer.

## Cause

The pin placer put `div_clk` on the bottom edge, 300 µm of wire from the root buffer, which sits
at the middle of the div_clk flops. The pin's wire alone took 0.42 ns behind the buf_2 that the
SDC drives every input with. The resizer keeps a flop's footprint, so the dfrtp_1 stays.

## Fix

`io_constraints.tcl` puts `div_clk`, `late`, `pfd_en`, `dac_code` and `ratio` on the right edge,
so the div_clk flops gather there and the root buffer sits near its pin. `CTS_CLUSTER_SIZE` 30
and `CTS_CLUSTER_DIAMETER` 100 cluster the sinks more coarsely. After the tree the worst setup
slack read +0.011 ns with the pins alone and +0.051 ns with both. A `pfd_en` that leaves a flop
directly, as `dac_code` and `ratio` do, would remove the two gates from the path.

## Later: pfd_en from its own flop

With integ's longer hold in fractional mode (10 more flop bits at div_clk) the flow read
−0.085 ns of setup slack on `pfd_en`: tree 1.48 ns, the dfrtp_1 of `closed_div` 0.77 ns (it also
drives integ and lockdet), inverter 0.15, NOR 0.28 and a placement buffer 0.29, against 2.90 ns.
The repair had left it at −0.38 ns after the tree and −0.47 ns after global routing. A setup
margin of 0.2 ns for the repair instead of 0.05 made it worse (−0.217 ns). `pfd_en` now leaves a
flop of its own, loaded with `closed_div`'s next value from the handshake at the same edge and
cleared asynchronously while the loop is open on ref_clk, so the pump still stops at once and
with div_clk stopped. The flow then met setup by 0.213 ns, the worst path being `dac_code[9]`
from integ's code register, and hold by 0.0895 ns at the fast corner.
