# vref shunt regulator peaked at 20 MHz

The first vref regulator had a 10 µA amplifier tail, a 0.55 pF Miller capacitor and 2.1 pF of
decoupling. Its output impedance rose from 28 Ω at DC to a 4.8 kΩ peak near 20 MHz, and to 15 kΩ
when vref sourced 20 µA (the shunt then runs at 10 µA and its pole drops). The loop's unity-gain
frequency (gm1/Cc, about 40 MHz) sat above the shunt pole gm/C_vref (15 to 25 MHz).

We cut the tail to 2.5 µA, raised the Miller capacitor to 1.2 pF with a 5 kΩ nulling resistor,
reduced the decoupling to 1.2 pF and raised the shunt's standing current to 40 µA. The peak is now
2.3 kΩ at 12.6 MHz (3.7 kΩ while sourcing 20 µA) and a 20 µA load step settles in about 200 ns
without ringing.
