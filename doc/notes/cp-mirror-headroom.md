# Pump up/dn mismatch from the copy mirror's drain voltage

## What happened

The first pump had the up and down sources at W/L = 16/2 (PMOS) and 6/2 (NMOS). At 1.71 V the down
current was 2.4 % above the up current at vp = 0.9 V and 3.5 % at vp = 1.2 V (tt), and 4.5 % at
ff_cold, close to the 5 % limit.

## Cause

The PMOS diode that copies the trimmed current to the up side needed 1.24 V of gate drive at 15.5 µA,
because the kit's PMOS threshold is near 1 V at L = 2 µm. That left the NMOS copy transistor at
0.47 V of drain voltage, against 0.76 V on the NMOS diode it mirrors, so the up side started low.

## Fix

The PMOS diode and up source are 32/2, and the NMOS diode, copy and down source 12/2. The copy's
drain now sits at 0.53 V against 0.69 V on the diode. The worst mismatch over vp = 0.6 to 1.2 V at
1.71 V is 2.5 % at tt, 1.1 % at ss and 3.9 % at ff (cp_match deck). The wider sources add drain
capacitance, which shows as charge sharing when vp is far from the dummy node (cp_charge deck).
