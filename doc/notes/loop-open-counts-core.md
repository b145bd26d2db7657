# Open counts on the oscillator core

The loop bench's trim needs two open-loop counts, at DAC codes 256 and 768, each 300 ns after its
code took over. On the whole transistor deck they cost two 0.4 µs runs a case, 1.6 µs of the 3.5 µs
that the bench may spend on the whole deck at tt. We count them on the oscillator core instead: the
control-node sources and the ring, with one gate standing for the inputs of the divider, the tap and
the output buffer, started from its operating point with the whole deck's 10 pS node shunt. The pfd,
pump, detector, logic and the switching divider are left out.

The first try held the ring with `.ic` at its start, as the fit runs do, and read 1,590 and
1,640 ppm above the whole deck at 300–400 ns. Adding the detectors with the pfd off changed nothing
(0.02 ppm). The difference was the start. The whole deck starts its ring from the operating point,
and the bank's switched-off plates, which have no DC path, start from a different charge and drift
for microseconds afterwards (pending item ring_plate_keeper). The whole deck ran 770 ppm faster at
300–400 ns than at 60–120 ns, the held core 140 ppm slower. Started from its operating point, the
core follows the whole deck.

The second form drove the real divider at the case's ratio, the tap and the output buffer into its
200 fF. It agreed as well, but the divider's and tap's switching cost about 300 CPU-s a count in the CI job,
several times the core with the one gate, and four such counts were a quarter of the bench's CPU at tt. The
loads' switching does not reach the ring's frequency: with the gate in their place the counts moved
by 2 and 44 ppm.

Agreement at tt, band 9, N = 18, extracted ring, counted over 300–400 ns (whole deck: runs
int_open_256 and int_open_768 at commit d007618; core with the divider, tap and buffer: the loop
bench's open runs in the CI job at 0024459; core with the gate: the same decks with the loads
replaced, as the bench now runs them):

| | whole deck | core, real loads | core, one gate |
|---|---|---|---|
| code 256 | 860.1626 MHz | 860.1699 MHz | 860.1679 MHz (+6.1 ppm) |
| code 768 | 949.6379 MHz | 949.6653 MHz | 949.6235 MHz (−15.2 ppm) |
| K_dac | 0.174756 MHz/LSB | 0.174796 MHz/LSB | 0.174718 MHz/LSB (−0.022 %) |
| preset for 900 MHz | 483.96 | 483.87 | 483.98 |
| CPU of the two counts | 661 s | 624 s | 74 s (a less loaded machine) |

The ring's extraction is the same at both commits. cp_trim and k_I follow K_dac in proportion, so
they land on the same step, and the preset rounds to the same code. The core's counts therefore
stand in for the whole deck's at every corner, and the whole deck is left to the confirm and step runs.
