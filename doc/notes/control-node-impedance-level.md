# The control node was too quiet in current and too noisy in jitter

The jitter estimate read 19.5 to 20.6 ps against 12 ps. At tt and N = 18 the model bench split it
into the ring, 13.0 ps, and the control node, 14.6 ps. Like every random jitter figure of the project
these are estimates from simulated sensitivities and device noise.

## Cause

Two things made the control path noisy. The ring's sink mirrored the input diode's current 8.5
times into the stages, so the diode's own noise reached the frequency multiplied (11.5 of the
ring's 12.6 ps). And every source at ictl ran at a small current for its noise. With I_ctl near
81 µA the ring's gain was 8.9 MHz/µA, and the floor, the V-to-I, the DAC and the bias mirrors were
each noisy against that current. The thermal noise of R_p and R_d alone gave about 3 ps.

## Fix

We scaled every source at ictl up by twelve and kept the loop's constants. R_p and R_d went down and
C_p up by the same factor, and the pump's unit rose to 6 µA. The control node now runs near 1 mA
with K_i about 0.72 MHz/µA, while K_p, K_dac per LSB, the ripple pole and the trim's tables stay
where they were. At a fixed overdrive a source's noise power grows with its current, so the
control current's relative noise fell by √12.

The ring's input diode grew to 48 fingers against the sink's 34 (M = 34/48), so the stages draw the
same current as before from twelve times the control current and the diode's noise reaches them
attenuated. The parts that don't scale by themselves were redesigned with it: vref is a filtered
bias current into res_high_po behind a flipped follower, the V-to-I's amplifier scaled with its
load, the pump's dummy branch follows vp, and the DAC became segmented with units in strong
inversion. The blocks' own notes give the details.

## Result

The model bench, on the drawn ring's extraction, reads 6.49 ps at ss_hot and 7.03 ps at ff_cold
(worst N = 18). At ff_cold the ring gives 6.53 ps (input diode 4.06, sink 4.79, stages 1.77) and the
control node 2.24 ps (R_p and R_d 1.00, V-to-I 1.42, bias mirrors 1.24, DAC 0.62, vref 0.29). The
control current moves 0.3 to 3.8 %/V with the supply, where it moved about 21 %/V. Power at tt is
6.7 mW, up from 2.9 mW.
