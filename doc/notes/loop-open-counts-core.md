# Open counts on the oscillator core

The loop bench's trim needs two open-loop counts, at DAC codes 256 and 768, each 300 ns after its
code took over. On the whole transistor deck they cost two 0.4 µs runs a case, 1.6 µs of the 3.5 µs
that the bench may spend on the whole deck at tt. We count them on the oscillator core with its real
loads instead: the control-node sources, the ring, and the divider at the case's ratio, the tap and
the output buffer into its 200 fF, wired as in `purtick_analog`. The pfd, pump, detector and logic
are left out.

The first try held the ring with `.ic` at its start, as the fit runs do, and read 1,590 and
1,640 ppm above the whole deck at 300–400 ns. Adding the detectors with the pfd off changed nothing
(0.02 ppm). The difference was the start. The whole deck starts its ring from the operating point,
and the bank's switched-off plates, which have no DC path, start from a different charge and drift
for microseconds afterwards (pending item ring_plate_keeper). The whole deck ran 770 ppm faster at
300–400 ns than at 60–120 ns, the held core 140 ppm slower. Started from its operating point, with
the 10 pS node shunt of the whole deck, the core follows the whole deck.

Agreement at tt, band 9, N = 18, extracted ring, counted over 300–400 ns (whole deck: runs
int_open_256 and int_open_768 of the loop bench at commit d007618; core: the deck of
`oscillator_deck` with `n_int`, as the bench now runs it):

| | whole deck | core with its loads | difference |
|---|---|---|---|
| code 256 | 860.1626 MHz | 860.1691 MHz | +7.6 ppm |
| code 768 | 949.6379 MHz | 949.6655 MHz | +29 ppm |
| K_dac | 0.174756 MHz/LSB | 0.174798 MHz/LSB | +0.024 % |
| preset for 900 MHz | 483.96 | 483.87 | 0.09 LSB |
| CPU of the two counts | 661 s | 370 s (with KLU, on a less loaded machine) | |

cp_trim and k_I follow K_dac in proportion, so they land on the same step, and the preset rounds to
the same code. The core's counts therefore stand in for the whole deck's at every corner, and the
whole deck is left to the probe, confirm and step runs.
