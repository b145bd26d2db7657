# V-to-I amplifier lag after the twelvefold scaling

## What happened

The first scaled V-to-I kept its amplifier at about 70 µA a side and made the source and output
mirror 280/4 µm lvt devices, which put about 12.6 pF of gate on the amplifier's output. The pulse
run read the amplifier's delay as 5.6 ns at ss_hot (a lag of 28 MHz against 5 f_r = 26 MHz), so the
lag barely cleared its limit. Doubling the amplifier's current then made the loop ring: the
transconductance from vp to ictl peaked 3.2 times at tt and 21 times at ff_cold with vp at the top
of its swing.

## Cause

The loop's second pole sat at sx, near 70 MHz. At L = 4 µm the mirror devices' own transit
frequency is near 36 MHz, and the drain charge that follows the gate acts as a lagging term between
ag and sx. The amplifier's tail is a resistor, so its current, and the loop's crossover, grow by
about 2.3 times from the bottom to the top of the vp swing.

## Fix

The mirrors are 240/3 µm, the amplifier's loads 24/0.5 µm (their pole near 1 GHz), the tail about
140 µA, and 7.2 pF of MIM from ag to vdd sets the crossover near 60 MHz at tt. The broken loop has
52 to 60° of phase margin at vp = vref and 39 to 51° at vref + 0.16 V over the three corners. The
pulse run reads a lag of 56 MHz at ss_hot, 89 at tt and 128 at ff_cold, at least 6.9 times the
ripple pole at every corner and crossing. Note that L = 2 µm was faster still but raised the
mirrors' flicker and the gain error from xmo's drain conductance.
