# BBPD memory of the previous decision

## What happened

With a NAND SR latch read straight from the StrongARM outputs, the flip point depended on the
previous decision: -4.2 ps after a low `late` and -0.7 ps after a high one (tt, third div edge after
a forced decision). One of 30 mismatch samples then failed the bbpd bench, because its first and
second div edges decided differently at the same skew.

## Cause

A NAND input's capacitance depends on the state of the NAND. Whether its series NMOS has a formed
channel and where its output sits both follow `late`, so o1 and o2 carried unequal loads during
evaluation, and the unequal loads favoured repeating the last decision.

## Fix

An inverter on each of o1 and o2 feeds a NOR SR latch. During precharge both inverters are in the
same state, so o1 and o2 see equal loads whatever `late` holds. The flip point is now -18.70 ps and
-18.72 ps for the two histories (same test, before the final delay trim). It costs four transistors.
The bench also decides on the second div edge only, since the first follows the power-up state.
