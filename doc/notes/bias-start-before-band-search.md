# Band search counted while the bias was still starting

The sequencer waited 128 reference cycles (2.56 us) in BIAS, while the bias's filter bypass opens
7 to 18 us after its enable. Band search therefore counted against a control current 30 % low at
tt and 62 % low at ss_hot, and the trim took its two counts while the current still rose. On top
of that the PMOS halves of the bypass switches took their gate from the slowly rising delay node,
so they were off long before the switches opened. At ss_hot the DAC filter's gate was left 4 mV
short of its diode, and at ss, 1.71 V, -40 C with the passives high 58 mV short, where neither
the NMOS nor a standard PMOS conducts at 0.95 V. Those gates then crept back with the filters'
time constant of hundreds of microseconds, and at that crossing the control current was still
4 % low 100 us after the enable.

The model bench's start-ups from reset, with the sources following a transistor start-up of the
bias, DAC, V-to-I and pump, read 26.28 us of lock time at N = 20 at ss_hot against 20 us.

Fix: the PMOS halves take `slow`, the inverted `fast`, so they stay fully on until the switches
open, and the DAC filter's PMOS half is lvt (1/0.35 um). The sources then come within 0.1 % of
the level they hold afterwards before the bypass opens, which happens 7.4 to 17.5 us after the
enable over the corners and the crossings of the ranges, latest at ss_hot. BIAS now waits 1,536
cycles (30.7 us). Under `signoff sim` at c1296be the start-ups from reset lock 14.62, 14.68 and
14.40 us after band search at tt, ss_hot and ff_cold.

At ss_hot the sources still sit 0.6 % below the operating point for the whole run. That is the
filters' leakage at 125 C, which moves their gates' operating point by 1 to 2 mV and which the
filters follow over milliseconds. It drifts the control current by 1.5 LSB over 80 us, which the
integral path follows.

The slow cold crossing was run by hand, because the model bench's operating points there need
1 TOhm shunts to leave the bias's off state and its band sweep and V-to-I pulse are too short for a
ring at 0.29 GHz. The bias start-up, the band table, the DAC's LSB and the pump came from that
crossing, the V-to-I and detector parameters from ss_hot. The sources settle within 0.1 % at
13.7 us, and the start-ups from reset lock 13.72, 14.26 and 14.24 us after band search at N = 16,
18 and 20.
