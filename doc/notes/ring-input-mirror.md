# The ring's input mirror amplified its diode's noise

The ring's stages draw their current through a sink mirrored from the input diode. With a diode of
4 fingers and a sink of 34 the mirror ratio was 8.5, so the diode's noise current reached the stages
8.5 times larger, and at tt (band 7, code 480) the ring's 12.6 ps split into diode 11.5, sink 4.4
and stages 2.4 ps. A larger ring current at the same ratio buys little, because the diode's share
only falls with the ratio, as the square root of M.

## Fix

The diode now has 48 fingers of the same 8/4 um as the sink's 34, so M = 34/48. The control node is
scaled up by 12 at the same time, so the diode runs about 0.98 mA at the lock point of N = 18 and
the stages get the same 8.5 times the old control current. The diode's current density is the old
one, so V(ictl) stays at 0.823 V at tt (0.823 V before, at 81.5 uA).

The control node's pole moves up. At the operating point of band 9 at tt, with I_ctl driven by an
ideal source, the impedance at ictl is 151 Ohm at low frequency (1.81 kOhm before) and falls by
3 dB at 66.5 MHz (9.0 MHz before). The diode's larger gate adds about 8 pF, but its gm grows 12
times.

## Layout

The 82 fingers sit in ten rows of 8 or 9 fingers at the old pitch, two rows sharing a gate bar and
each pair its own substrate tap. Neighbouring fingers share a drain, so the devices are placed in
drain pairs: diode, sink, sink, diode along each row, and four diode pairs in each of the middle
two rows, whose ninth finger is the sink's, at the right end in one row and the left end in the
other. The rows of eight sit half a finger in. Both devices then have their centroid at the centre
of the array (the layout test checks it within 0.5 um), so a linear gradient of threshold or
oxide in either direction changes the mirror ratio only to second order. A common centroid was
preferred over plain interdigitation because the array is ten rows tall and about 90 um from top
to bottom. Each row carries two met2 tracks, one to the ictl spine on the left and one to the vgnd
spine on the right.

## Check

The ring bench drives the ends of the loop's control current, now 612 uA and 1063 uA (12 times the
old 51 and 88.6 uA). At tt the band edges on the drawn ring compare with those before the change
as follows.

| band | low end before (GHz) | after | change | high end before (GHz) | after | change |
|---|---|---|---|---|---|---|
| 0 | 0.3584 | 0.3578 | -0.2 % | 0.5625 | 0.5612 | -0.2 % |
| 7 | 0.5300 | 0.5228 | -1.4 % | 0.8325 | 0.8206 | -1.4 % |
| 8 | 0.5734 | 0.5691 | -0.8 % | 0.9009 | 0.8938 | -0.8 % |
| 9 | 0.6151 | 0.6080 | -1.2 % | 0.9658 | 0.9542 | -1.2 % |
| 15 | 1.1501 | 1.1107 | -3.4 % | 1.7590 | 1.6994 | -3.4 % |

In band 0 every unit is switched on, the keepers carry nothing and the stages see only the mirror,
which agrees within 0.2 %. The difference grows with the number of switched-off groups (band 7, with
three, moves more than band 8, with one), because every off group now has the keeper of the note on
the bank plates on its plate, with its junction and wiring. Without the keeper devices in the same
extraction band 15 read 1.6 % low, so the keepers' devices take 1.8 points, and most of the rest is
likely their wiring, which that run kept. The least band overlap is 76.4 % (75.8 % before).

# The mirror pair over its share at ff_cold

With the mirror at 34/48 the ring read 6.53 ps at ff_cold (N = 18) against its 6 ps share: diode
4.06 ps (share 3.5), sink 4.79 ps (4.5) and stages 1.77 ps. At ss_hot it read 5.95 ps (3.41, 3.97
and 2.82 ps).

Above the loop's 1 MHz crossover the pair's thermal noise leads, not its flicker. The noise current
that reaches the stages (the diode's times M plus the sink's own) was simulated at 1.1 mA with vgnd
at 0.4 V at ff_cold:

| pair | V(ictl) | 10 kHz (pA/rtHz) | 1 MHz | 10 MHz |
|---|---|---|---|---|
| nfet_01v8 8/4 um | 0.829 V | 92.6 | 20.9 | 17.0 |
| nfet_01v8 12/6 um | 0.825 V | 62.9 | 18.4 | 16.3 |
| nfet_01v8_lvt 7/4 um | 0.731 V | 44.4 | 14.5 | 14.3 |
| nfet_01v8_lvt 8/6 um | 0.768 V | 35.2 | 13.5 | 13.3 |

A longer pair at the same W/L only removes flicker, which is small above 1 MHz. A low-threshold pair
at a smaller W/L runs at a lower gm/I below the same V(ictl), so its thermal noise falls too. The
7/4 um lvt pair reads 0.787 V at 1.1 mA at ss_hot, inside the 0.9 V that the sources need there,
and 0.718 V at the lock point of N = 18 at ff_cold. Drawn in the same array (rows of 7 um), it
passes the ring's own configuration with a least band overlap of 74.2 % (ss_hot) and a plate drift
of 0.0055 % at tt.

The lvt pair is not in the ring yet. The noise bench fits the ring's frequency over 20 to 80 ns
after its start and stops when the fit still drifts by more than 100 ppm at 80 ns. After the first
15 ns the ring creeps up by 100 to 200 ppm over that window (most likely the bank plates, and with either pair), and
the 8/4 um pair passed with a fitted time constant of 59 to 64 ns against the fit's 72 ns bound. With
the 8/6 um pair ictl settles more slowly (about 4 ns) and the fit drifted 158 ppm at N = 18. With
7/4 um the start settled within 14 ns and the copies fitted 39 to 51 ns, except one copy at N = 16,
which drifted 121 ppm. The model bench therefore stops at ff_cold with either lvt pair, and the ring's
jitter split with it has not been measured. The gain fit has since moved to a window of 20 to
120 ns (note *The noise bench's gain fit stopped on a creeping ring*), which the present pair passes
at every corner; the lvt pair has not been tried on it.
