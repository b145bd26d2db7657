# Ring bench counted before the control node had settled

The first ring bench (`benches/ring.sp`) counted 20 cycles from 5 ns after the ring was released,
as the vco bench does. Against a count from 25 ns it read 0.3 to 1.8 % high at tt, most in the
upper bands at the low control current.

The cause is the start from a held ring. While the operating point is found no stage conducts, so
vgnd sits at 0 V. Once released, vgnd rises to about 0.53 V within 2 ns and couples through the
sink's gate-drain capacitance into ictl. The bench drives ictl from a current source, so only the
input diode (about 1 mS against some 2.4 pF of gate) pulls it back. Over the first 20 cycles ictl
averaged 0.7254 V against 0.7215 V once settled, and it took about 15 ns to recover.

The fix was to count from 20 ns. The bench then costs about a minute a corner.

A slower drift remains. A switched-off bank unit has no DC path on its plate, and the ring pumps the
plate down through the switch's drain junction. At tt in band 15, plate1_0 fell from 1.72 V to
1.43 V over 3 us and the frequency rose by 1.1 %, still moving at the end. The bench does not wait
for that, so bands with floating plates read up to about 1 % low. Adjacent bands drift together,
and we estimate the effect on the least overlap at 3 points or less.

## The foot held through the operating point

A count from 20 ns still followed the recovery's tail, so the ring bench now holds the foot (vgnd)
at the level measured in the band above at the same current, as the vco bench does, and lets it go
1 ps into the run. A first pass through band 15 only finds the two levels. The count starts 5 ns
into the run. With it the least overlap read 75.8 % at tt and 73.5 % at ss_hot, against 71.7 % and
68.6 % from the count at 20 ns in the CI job at 21fb70f, and the bench took 2.8 CPU minutes at
ss_hot.
