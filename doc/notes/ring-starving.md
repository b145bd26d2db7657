# Per-stage starving gave too little tuning range

With a starving NMOS and PMOS in series with every inverter, the frequency hardly followed the control
current. A 29 % step of I_ctl (70 to 90.5 uA, the DAC's full scale) moved the frequency by 3 to 10 %
at ss_hot, even with the starving devices sized down until the top band fell below 1 GHz. Adjacent
bands then cannot overlap by 20 % with a bank span near 3:1.

The cause is the drain capacitance of the wide starving devices. It charges to a rail while the
inverter is idle and supplies most of the next edge by itself, so the starving device only limits the
tail of each transition. The internal node swung by about 0.35 V per edge and recovered in between.

Fix: one sink, mirrored 8.5 times from I_ctl, feeds the foot of all three stages, with a 1 pF MIM cap
on that node (vgnd). The average current of the stages must then equal the sink current, and the
swing adjusts to it. The same 29 % step now moves the frequency by 17 to 22 % at every corner, and
the least band overlap is 37 % at ss_hot.
