# BBPD offset from the latch's sampling instant

## What happened

The first detector gave both inputs the same two-inverter buffer, with ref's two outputs on the
StrongARM's input pair and div's second inverter on the tail. Its decision flipped with ref 90 ps
behind div at tt (68 ps at ff_cold, 121 ps at ss_hot), measured by the bbpd bench.

## Cause

The buffers were matched, but the StrongARM does not decide when the tail turns on. It integrates
the input difference on p1 and p2 until the cross-coupled pair regenerates, and with rail-to-rail
inputs the outcome follows the side that held the input for more of that window. The window's middle
sits about 90 ps after clk crosses mid supply, and it scales with gate delay.

## Fix

The ref side is one inverter longer and its middle inverter is weak (PMOS 0.76 µm), so refd and refb
cross about 90 ps later than clk. The first inverter stays identical on both inputs. Because the
added delay is also a gate delay, the offset stays small over the corners: +1.8 ps at tt, +9.7 ps at
ss_hot and -1.2 ps at ff_cold (bbpd bench, schematic).
