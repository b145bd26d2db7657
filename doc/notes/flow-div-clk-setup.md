# Setup slack of the logic at div_clk

The first run of the stock flow closed hold, routing and antennas, but missed setup by 7.75 ns at
the slow corner (ss_100C_1v60 with the 5 % derate). Every failing endpoint is on div_clk, which the
SDC times at 1.15 GHz / 13 (11.3 ns). The longest paths are the modulator's three chained 20-bit
accumulators into `mash111.ratio_q`, and the integral path from `late` and `gear_high` through the
accumulator's sum, its saturation and the sigma-delta carry into `integ.code_q`. Yosys had mapped
every adder to a ripple chain of full-adder cells, about 0.8 ns a bit at that corner.

Fix in the flow: `SWAP_ARITH_OPERATORS` makes synthesis keep prefix-adder forms of each wide adder
for the repair to choose from. The flow refuses it unless `OPENROAD_HIERARCHICAL` is set too, and
synthesis then takes about 5 minutes instead of half a minute. The miss fell to 2.82 ns.

A third configuration, synthesis with `SYNTH_ARGS = -noabc` in place of the prefix-adder forms and
without hierarchical synthesis, took 37 s to synthesise and read −3.26 ns after clock-tree
synthesis, against −3.00 ns for the prefix adders at the same step. That run was stopped during
global routing, whose timing repair went round the same div_clk endpoints.

## Pipelined RTL

What remained was the depth of the RTL: two carry chains in series in `integ` and three in
`mash111`, each within one div_clk cycle. The muxes that showed the preset and n_int until the first
update also sat between the registers and the `dac_code` and `ratio` pins, which settled 3.8 ns
after the div edge at the port (1.5 ns of it clock tree) against the 3 ns of the block interface.
The RTL now keeps one carry chain in each cycle:

- `integ` registers `late` before its adder. Within a few ps of the detector's threshold `late`
  settles up to 9 ns after the div edge, and without the register the bits of the accumulator
  could capture different values of it. A negative step is added as its complement and a carry, so
  no negation chain sits ahead of the adder.
- The sigma-delta onto the DAC LSB reads the registered accumulator.
- Each stage of `mash111` adds the registered residue of the stage before, and the carries are
  combined as z^-2 c1 + z^-1 (1 − z^-1) c2 + (1 − z^-1)^2 c3. The output is the unpipelined
  sequence two updates later, with the same exact mean and the same swing of n_int − 3 to
  n_int + 4. A new n_int still applies at the next update, and integer mode still clears the
  accumulators.
- In `purtick_logic` the DAC code and the ratio leave straight from these registers. Until the
  first update they hold the handshake's reset preset (512) and N_int (18), the settings in force
  until then. The co-simulated top keeps showing its preset and n_int inputs until then.

A decision of the detector now reaches the DAC code three updates after its div edge instead of
one, and a change of F reaches the ratio two updates after a change of n_int. The model's copies of
both modules follow bit for bit, and the linear loop's integral latency is three reference periods
plus the DAC's 3 ns. With the tt parameter set of the unit tests at N = 18 the model reads a
crossover of 1.005 MHz instead of 1.091 MHz, a phase margin of 61.7° instead of 62.9°, and 7.2 ps
instead of 6.9 ps of jitter (an estimate from simulated sensitivities and device noise). The logic
bench passes every check, and its lock times after band search grew by 0.1 to 0.9 µs (13.6 to
14.5 µs in the typical start-up case). The model's phase step in high gear now rings to 80 ps
after 0.5 µs, where it read 29 ps, so `test_phase_step_response` misses its 50 ps bound. With
`late` registered alone it read 51 ps.

The first synthesis of the split put the three pin bits whose reset value is 1 (`dac_code[9]`,
`ratio[4]`, `ratio[1]`) in set flops, which take 1.29 ns from clock to output at the slow corner
against 0.90 ns for reset flops. With 1.5 ns of clock tree that leaves nothing of the 3 ns, so the
registers hold their value XOR the reset value and every bit resets through a reset flop.

## What the flow read

One run of the flow bench on the pipelined RTL, with the flow on three threads beside other work,
took 33 minutes (75 CPU minutes) and met every figure:

| figure | before | after |
|---|---|---|
| setup slack, slow corner (ns) | −2.82 | 0.0075 |
| hold slack, fast corner (ns) | 0.093 | 0.102 |
| detailed-routing violations | 0 | 0 |
| antenna violations | 0 | 0 |

The worst setup paths are no longer in the pipelined modules. OpenSTA on the flow's final
database and extraction reads these endpoints at the slow corner:

| endpoint | slack (ns) |
|---|---|
| `prdata[0]` from `paddr`, the APB read on ref_clk | 0.0075 |
| `pfd_en` from `closed_div` | 0.09 |
| `dac_code` pins | 0.29 to 0.33 |
| `ratio` pins | 0.34 |
| `integ.accumulator` | 0.99 |
| `mash111.ratio_q` | 1.84 |
| `integ.code_q` | 2.18 |

A DAC pin now settles 2.61 ns after the div edge at the slow corner, 1.43 ns of it clock tree.
The APB read and `pfd_en` were already the next paths in line at 0.22 ns and 0.01 ns before the
change, and they have little margin. The APB read crosses two of the hold repair's delay cells on
`paddr`, and `pfd_en` is the AND of `closed_div` with the sequencer's `closed` after the flop.

## Later reading

The figures above came from the hierarchical flow, whose final extraction left the nets into the
kept adder modules without parasitics (see *Final extraction without parasitics on a fifth of the
nets*), so they are slack read partly without wires. The flow now synthesises flat with Yosys's
prefix adders and no adder choice, and meets setup at both corners by 0.17 ns.
