# Ripple pole read from a step across the whole vp swing

The first V-to-I run stepped the pump at trim 12 from sourcing straight to sinking, so vp swung
from vref + 0.23 V to vref − 0.23 V. A single-pole fit to the current into the ring read 6.37 MHz
for the step up from vref and 5.39 MHz for the step across the swing (tt). A step down from vref
alone read 5.08 MHz. The AC path bandwidth of `benches/char/vtoi_gain.sp` is 6.34 MHz.

The cause is the transconductor, which slows as vp falls below vref, so a large step measures a
pole the locked loop never sees. In lock vp stays near vref.

The run now uses the least trim (4, about 2 µA) and three steps that each start or end at vref
(up, back to idle, down), for a vp swing of ±80 mV. They read 6.12, 6.13 and 5.79 MHz at tt, and
the parameter was their mean. The ratio (R_p/R_d) is taken from the settled levels of the same run.

Steps of vp turned out to hide the V-to-I's delay, so the pole and the delay now come from one
pump pulse at the lock trim, and the steps give only the ratio (*V-to-I pole read from steps the
loop never drives*).
