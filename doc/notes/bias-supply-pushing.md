# The bias followed the supply

The constant-gm core of the previous bias moved 16 %/V with vdd at tt, and the floor with it
(17 %/V), while vref, a divider of vdd, moved 0.49 V/V. The core's L = 1 devices p1 and n2 see a Vds that follows vdd one for one, and the
core's own positive feedback multiplies the mismatch this makes between the two mirrors.

Fix, in three steps:

- Cascodes on p1 and n2 (xpc1, xnc2). The core still moved 1.7 %/V, because the NMOS that feeds
  pcas's diode ran at 0.2 V of Vds, so pcas did not follow vdd one for one. With that feed
  cascoded too (xcpc) and the PMOS cascodes lvt, the core moves 0.9 %/V at tt.
- The floor diode and the floor are cascoded alike, so their Vds match.
- vset was first set by floor units (18 uA) less the replica's sink (5 uA) from the core. The
  difference of two currents that follow vdd differently amplified the floor units' 2.9 %/V at
  ss_hot to 4 %/V of vref. Both now come from the core (pbf and nb), and vref moves 0.9, 2.1 and
  0.6 %/V at tt, ss_hot and ff_cold.

The floor moves 1.6, 2.9 and 1.3 %/V (`benches/char/bias_noise.sp`, 50 mV either side of the
corner's supply). The core's pump sink alone moves 1.3 %/V at ss_hot; the rest there has not been
split by source.
