# PFD reset pulse too long

## What happened

The first reset path took `up` and `dn` through a NAND2 and then a NAND2 with `en`. The reset
pulse came out at 385 ps at tt, and 295 ps after the arm and output stages were widened, against a
target of 150 to 250 ps.

## Cause

The loop ran through seven stages: b node, output inverter, two NANDs, the arm node's discharge,
the b node's recharge and the output inverter again. Each is 25 to 40 ps with the pump's switches as
the load.

## Fix

The reset is one OAI21 read from the b nodes, rst = not((b_up or b_dn) and en). The loop is now the
b node, the OAI21 and the arm discharge, with the output inverters outside it. With the b pull-up
at 0.92 µm the pulse is 154 ps at ff_cold, 191 ps at tt and 247 ps at ss_hot (pfd_reset deck,
pump as the load). The PFD also lost two transistors.
