# Up/dn match of the scaled pump

## What happened

The first scaled pump had the old mirrors' lengths and a standard PMOS diode. The down current was
up to 4.4 % above the up current over vp = 0.6 to 1.2 V at 1.71 V (ff_cold). An lvt diode and
up source then overshot the other way, to 6.7 % at ff_hot_low.

## Cause

The up source sat at 0.5 to 0.6 V of drain headroom while its standard PMOS diode had 1.2 V, so at
L = 2 µm the up current was about 2 % low. The lvt diode matched the up source's headroom but
raised the copy transistor's drain to 1.04 V against 0.68 V on the NMOS diode it mirrors.

## Fix

lvt diode and up source, and every mirror in the pump at L = 4 µm. The worst mismatch over
vp = 0.6 to 1.2 V at 1.71 V is now 1.3 % at tt, 1.7 % at ss_hot, 1.4 % at ff_cold and 3.1 % at
ff_hot_low, the worst crossing.
