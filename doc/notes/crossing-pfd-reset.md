# PFD reset pulse over 250 ps at ss, 1.71 V, -40 °C

The pfd_reset deck reads up and dn pulses of 261.2 and 264.8 ps at ss, 1.71 V, -40 °C against the
150 to 250 ps of the PFD's budget. The fastest point is ff, 1.89 V, -40 °C at 154.3 ps (up). The
resistors and MIM do not move the pulse, because the reset path holds neither.

| process | supply | temperature | R/C | up (ps) | dn (ps) |
|---|---|---|---|---|---|
| tt | 1.80 V | 27 °C | typical | 191.4 | 194.2 |
| ss | 1.71 V | -40 °C | high, low | 261.2 | 264.8 |
| ss | 1.71 V | 125 °C | high, low | 246.9 | 249.8 |
| ss | 1.89 V | -40 °C | high | 208.0 | 211.1 |
| ff | 1.71 V | 125 °C | high, low | 182.0 | 184.7 |
| ff | 1.89 V | -40 °C | high, low | 154.3 | 157.2 |

At tt the PFD draws 11.4 µW at 50 MHz, holds up and dn below 1.2 mV with en low, and gives an up
duty of 0.49 against 0.009 for dn with div 10 % slow.

## Cause

The reset path is three gate delays (b node, OAI21, arm discharge) with the pump switches as load.
At ss, -40 °C the pulse grows by 1.25 from 1.89 to 1.71 V, and at 1.71 V, 125 °C it grows by 1.35
from ff to ss. Cold is slower than hot at 1.71 V, because the threshold rise wins over the mobility
gain there. The pulse therefore spans 154 to 265 ps, a ratio of 1.72, while the window allows 1.67,
so no sizing of the b node pull-up can put every point inside.

## What was tried

Each candidate delay was simulated alone with the models and passives of the points above (the
single stages and the PFD variants at tt and the four outer device points only), and the ratio of
its slowest point to its fastest is given.

| delay | fastest (ps) | slowest (ps) | ratio |
|---|---|---|---|
| two inverters, fanout 1 | 36.5 (ff, 1.89 V, -40 °C) | 59.0 (ss, 1.71 V, 125 °C) | 1.62 |
| four inverters, fanout 2 | 110 | 185 | 1.68 |
| res_high_po 0.35 × 11 µm into a 2 × 2 µm MIM, three inverters | 153 (R/C low) | 334 (ss, -40 °C, R/C high) | 2.18 |
| res_high_po 0.35 × 8 µm into a 4.5 × 4.5 µm MIM, input rising / falling | 335 / 324 | 680 / 679 | 2.03 / 2.09 |
| the same resistor into MOS gate capacitance, input rising / falling | 372 / 393 | 592 / 660 | 1.59 / 1.68 |
| one stage with a weak PMOS, L = 0.15 / 1 µm | 105 / 358 | 183 / 551 | 1.74 / 1.54 |
| one stage with a weak NMOS, L = 0.15 / 1 µm | 51 / 84 | 105 / 160 | 2.05 / 1.90 |
| a node charged or emptied to a transistor threshold, ten sizings | | | 1.76 to 2.07 |
| a stage starved from a capacitor switched by ref into an NMOS diode | 211 | 659 | 3.1 |

In the PFD itself, moving the delay between the b node pull-up, the OAI21 and the arm discharge gave
ratios of 1.80 to 2.0. Long-channel OAI21 pull-ups (L = 0.5 and 1 µm) gave 1.82 and 1.67 with pulses
of 505 and 830 ps at tt, and an added inverter pair in the reset, loaded with 10 or 20 fF or with a
1 µm PMOS, gave 1.75 to 1.88. A slow edge read by a transistor's threshold adds that threshold's
spread, so these are wider than the same devices alone.

NMOS gate capacitance on the b nodes (2 to 8 µm by 1 to 2 µm) needs more charge to reach the output
inverter's threshold where the transistor threshold is low and the supply high, so it evens ss at
1.71 V against ff at 1.89 V. It also needs more charge hot, so ss at 125 °C became the slowest
point, and five sizings gave ratios of 1.66 to 1.73 with pulses of 249 to 317 ps at tt.

An RC of the kit's passives does not help. At every crossing the resistors and MIM sit on the same
side, and either side meets either device corner. The high_po sheet is 325 Ω/sq typical, 370 high
and 277 low, with a temperature coefficient of 0.51·10⁻³/K, and the MIM is 2.0 fF/µm² ± 11 % with
its edge moving ± 0.095 µm. An RC with a large MIM therefore spans 0.74 (low, -40 °C) to 1.35 (high,
125 °C) of its typical value, a ratio of 1.83 before any gate is added, and a small MIM spreads
more. A starved inverter fed from the bias's constant-gm current follows the same resistor. The
switched-capacitor trial charges its capacitor to vdd less the diode's gate voltage, and the mirror
reads the diode 2 ns after each charge, so the ripple and that gate voltage both follow the device
corner.

## Fix

Not made. Every delay tried spans 1.54 or more between ss at 1.71 V and ff at 1.89 V, -40 °C, and
the passives only add to that, so plain gates and RCs cannot meet the window with margin. The pulse
needs a time reference that none of the corners move, and there are two ways to get one.

- A reset delay starved from a current that is set by a capacitor switched by ref. The charge must
  be taken at ref's falling edge into a regulated node, behind a large filter, so that the delay
  follows a ratio of two MIM capacitors and the reference period. A floor current must keep the
  reset ending when ref stops. This keeps the PFD's ports, but the first trial above shows that it
  is a design of its own.
- A reset delay trimmed in two or three steps from the speed that band search already measures.
  This needs a trim port on the PFD and a field in the sequencer.

The circuit in `spice/pfd.spice` is unchanged, so the loop and the pump's dead zone were not rerun
for this note.

## On the drawn ring

The pfd_reset deck holds the PFD and the pump alone, so the drawn ring does not reach it. The rerun
of the crossings at ee7e339, after the ring was drawn, read the same pulses.
