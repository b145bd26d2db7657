# Purtick

Purtick is a fractional-N clock generator for a SKY130 system on chip. It multiplies a 50 MHz
reference to 0.8–1.0 GHz at 1.8 V ± 5 % from −40 to 125 °C. The loop is a hybrid: a tristate PFD and a
charge pump drive an analog proportional path whose gain is a resistor ratio, and a sense-amplifier
bang-bang detector drives a digital integral path (an accumulator and a 10-bit current DAC). Both
currents meet at the control node of a three-stage ring with a 4-bit MIM band bank. A MASH-1-1-1
dithers a 2/3-cell divider, and a divide-by-16 tap feeds a frequency monitor. The ring's gain is
measured open loop at two DAC codes and the pump current is trimmed from it, so the bandwidth stays at
1 MHz over process, voltage and temperature.

```
             ┌─────┐ up,dn ┌──────┐ vp ┌─────────────┐ i_p
 ref_clk ──┬►│ pfd ├──────►│  cp  ├───►│ vtoi  Rp/Rd ├─────┐
 50 MHz    │ └──▲──┘       └──▲───┘    └─────────────┘     │ ictl ┌───────────┐ vco ┌────────┐
           │    │        cp_trim[4:0]                      ├─────►│ ring      ├──┬─►│ outbuf ├─► clk_out
           │ ┌──┴───┐ late  ┌─────────────────┐ dac[9:0] ┌─┴───┐  │ band[3:0] │  │  └────────┘   200 fF
           └►│ bbpd ├──────►│ logic (SV)      ├─────────►│ dac │  └───────────┘  │
             └──▲───┘       │ integ  mash111  │          └─────┘                 │
                │           │ seq  lockdet    │ ratio[4:0] ┌─────────┐           │
                ├───────────┤ monitor  regs   ├───────────►│ divider │◄──────────┤
                │  div_clk  └────────▲────────┘            │ 8 … 31  │           │
                └────────────────────┼─────────────────────┤         │           │
                                     │ tap_clk  ┌─────┐    └─────────┘           │
                                     └──────────┤ tap │◄─────────────────────────┘
                                                │ ÷16 │
     bias (constant-gm) feeds cp, dac,          └─────┘
     vtoi and the ring's floor current
```

## Results

Every figure comes from the model, from the schematic of the blocks, or from the drawn ring's
extraction, which every bench that holds the ring simulates (capacitance only, with Magic's parallel
fingers merged). The model's parameters are measured from the blocks in the same run at the same
corner. Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, resistors and MIM high) and
ff_cold (ff, 1.89 V, −40 °C, resistors and MIM low). The figures come from one run of
`signoff run --release` on both configurations at commit b5a85cb on 2026-12-22, in the project's
own tree on this machine, recorded in `doc/results/signoff_values.csv` and
`doc/results/release_run.md`. It ran beside `make crossings` and part of a `make loop`, so its times
are those of a loaded machine. The release run's last lines were:

```
SIGNOFF PASS purtick: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals
```

Both configurations pass their release bars: every row is met at every corner, jitter included,
and every fault is caught. Only `SIGNOFF PASS` is signed off. `signoff/pending` still holds the
project's own open items, which signoff prints and does not judge: findings, misses at the
crossings of the ranges, the ring's noise share at ff_cold and the CI time.

Since that run the bias's filter bypass and the sequencer's BIAS wait have changed (note *Band
search counted while the bias was still starting*), `integ` holds its high gear for 512 updates
after a change into fractional mode (note *Fractional mode change held by the noise
realization*), and `pfd_en` leaves a flop of its own (note *pfd_en late at the pin after the
clock tree*). No release run has been made on them. The model bench now also starts the logic
from reset with the control node's and the pump's currents following a transistor start-up of
the bias, DAC, V-to-I and pump from `en_n` at the same corner (own row `lock_time_from_reset`).
At c1296be, under `signoff sim` at
each corner, it reads 14.62, 14.68 and 14.40 µs at tt, ss_hot and ff_cold. A hand run at ss,
1.71 V, −40 °C with the passives high, where the bias is slowest, took the bias start-up, band
table, DAC LSB and pump from that crossing and the V-to-I and detector from ss_hot, and locked
13.7 to 14.3 µs after band search. At 6f4c2aa, under `signoff sim`, the logic bench meets every
case, with `integer_fractional` at a mean phase of 1.2 ps 20 µs after the change into fractional
mode against 80 ps (−13.4 to 6.7 ps over model seeds 1 to 5 at a6ecc96, in a copy of the bench
that takes the seed from its environment), and the flow bench meets setup by 0.213 ns and hold by
0.0895 ns.

The release run is the first on the quiet control path of the third review (R18 to R22, R24, R31 to R33):
every source at the control node scaled up twelve times to about 1 mA, the ring's input diode
larger than its sink (M = 34/48), vref from a filtered bias current behind a buffer, a segmented DAC
in strong inversion, and the ripple pole and the V-to-I's delay fitted to one pump pulse. The jitter
estimate fell from 19.5–20.6 ps to 6.5–7.1 ps. Power at tt rose from 2.94 to 6.69 mW.

The control node's blocks doubled the transistors of the oscillator core, and a deck of that core
now costs 2.2 times its CPU time with the same time points and Newton iterations. The benches that
hold the core grew with it, so the CI job is over the plan's 30 minutes and 260 CPU minutes
(`ci_time` in `signoff/pending`). In the release run the rows took 62.9 minutes of wall time on 8 cores, and the whole deck at tt ran
at 1,113 CPU-s a simulated µs against the plan's 800. A CI job on a clean clone at a15e4c0, run
alone on 8 cores, passed in 97.5 minutes of wall time (purtick's rows 75.8, its faults 18.4, the
ring 5.6, and the set-up); the loop bench's last decks ran alone for about the last 20 minutes of the
rows. Its CPU minutes were not recorded.

| bench | CPU minutes in the release run at b5a85cb | in the job at 93974a6 | share in the plan |
|---|---|---|---|
| loop | 87.4 at tt, 28.1 at ss_hot, 37.3 at ff_cold | 36.6, 11.8, 13.7 | 60, 20, 20 |
| model | 16.2, 14.5, 18.5 | 4.9, 4.7, 5.3 | 10 a corner |
| spur, 10 samples | 48.9 | 13.4 | 15 |
| vco, tap, divider, bbpd, dac | 21.3, 0.4, 6.5, 4.8, about 1 | 3.2, 0.3, 4.7, 3.6 | 25 |
| logic | 4.1 | 2.7 | 5 |
| flow | 29.9 | 23.7 | 40 |
| ring configuration | 7.1 (ring bench 4.5, drift bench 2.7) | 2.4 | 5 |
| faults | 3 of 3 caught in 14.0 minutes of wall time (CPU not summed) | 19.6 | 35 |

The pending list, `signoff/pending`, names every row or part that is not met. The datasheet,
`doc/datasheet.rst`, gives every row at every corner with its run, generated from the same record
by `doc/datasheet.py`.

| row | limit | tt | ss_hot | ff_cold | source, bench and run |
|---|---|---|---|---|---|
| tuning_low: lowest frequency, band 0, DAC 0 | ≤ 0.8 GHz | 0.476 | 0.430 | 0.566 | schematic with the extracted ring, vco bench |
| tuning_high: highest frequency, band 15, DAC 1023 | ≥ 1.0 GHz | 1.744 | 1.663 | 1.924 | schematic with the extracted ring, vco bench |
| band_overlap: least overlap of adjacent bands | ≥ 20 % | 39.2 | 29.7 | 46.5 | schematic with the extracted ring, vco bench |
| ring_band_overlap: the ring alone over the loop's current range (own configuration) | ≥ 20 % | 76.4 | 74.1 | 79.1 | extracted ring (Magic's netlist), ring bench of `signoff/ring.toml` |
| supply_pushing: open-loop frequency against vdd at the lock point of N = 18, DAC code and vp held (own row) | ≤ 5 %/V | 0.30 | 3.78 | 0.51 | schematic with the extracted ring, vco bench |
| plate_drift: band 15 from 0.5 to 2.5 µs after a start (own row of the ring's configuration) | ≤ 0.05 % | 0.02 |  |  | extracted ring (Magic's netlist), ring drift bench of `signoff/ring.toml` |
| dac_dnl: DAC DNL around the major carries, worst of 10 mismatch samples (own row) | ≤ 0.5 LSB | 0.27 |  |  | schematic with the extracted ring's input devices, DAC bench |
| tap_low: VCO cycles per tap cycle at 1.0 GHz, fewest | ≥ 16 | 16 | 16 | 16 | schematic, tap bench |
| tap_high: VCO cycles per tap cycle at 1.0 GHz, most | ≤ 16 | 16 | 16 | 16 | schematic, tap bench |
| static_phase_error: detector offset, worst of 30 mismatch samples | ≤ 80 ps | 7.97 |  |  | schematic, bbpd bench |
| static_phase_error_corners: detector offset, nominal devices (own row) | ≤ 80 ps | 2.34 | 9.84 | 1.41 | schematic, bbpd bench |
| divider_count: miscounts at 1.15 GHz, ratios 13 to 24 (own row) | 0 | 0 | 0 | 0 | schematic, divider bench |
| ref_spur: reference spur at lock (tt: worst of 10 mismatch samples) | ≤ −35 dBc | -60.5 |  |  | schematic with the extracted ring, spur bench (sample 10; ripple runs at reltol 1e-4) |
| power: whole transistor deck locked at 0.9 GHz | ≤ 14 mW | 6.69 |  |  | schematic with the extracted ring, loop bench, run int_step_0 |
| loop_lock_typical: N = 18, largest 1 µs error in the last 2 µs | ≤ 100 ppm | 19.9 |  |  | schematic with the extracted ring's fitted curve, loop bench, run int_settle |
| loop_lock_corners: the same at every corner | ≤ 100 ppm | 19.9 | 5.24 | 17.8 | schematic with the extracted ring's fitted curve, loop bench, run int_settle |
| loop_fractional_lock: N = 16.38, the same measure | ≤ 100 ppm | 36.7 |  |  | schematic with the extracted ring's fitted curve, loop bench, run frac_settle |
| loop_phase_error: N = 18, mean edge offset over the last 2 µs | ≤ 80 ps | 39.9 |  |  | schematic with the extracted ring's fitted curve, loop bench, run int_settle |
| loop_transistor_count: cycles miscounted on the whole deck | 0 | 0 | 0 | 0 | schematic with the extracted ring, loop bench, confirm runs (tt: int_step_0 and frac_confirm) |
| loop_transistor_correction: runs pushed the wrong way | 0 | 0 | 0 | 0 | schematic with the extracted ring, loop bench, confirm runs |
| model_agreement: model against whole deck on a 200 ps step | ≤ 20 % | 7.93 |  |  | model and schematic with the extracted ring, loop bench, runs int_step_0 and int_step_200 |
| model_acquisition: model against the settling run's DAC code | ≤ 20 % | 12.5 | 16.3 | 12.7 | model and schematic with the extracted ring's fitted curve, loop bench, runs int_settle and frac_settle |
| bandwidth_low: least unity-gain frequency, N = 16…20, 16.38, 19.7 | ≥ 0.8 MHz | 0.944 | 1.034 | 0.905 | model, model bench |
| bandwidth_high: greatest unity-gain frequency, same N | ≤ 1.25 MHz | 1.017 | 1.124 | 1.013 | model, model bench |
| phase_margin: least phase margin, same N | ≥ 50° | 55.8 | 55.9 | 58.8 | model, model bench |
| lock_time: end of band search to 100 ppm, real logic under cocotb | ≤ 20 µs | 15.0 | 14.0 | 14.8 | model, model bench (benches/logic/lock.py) |
| lock_time_from_reset: the same from reset, the bias started by `en_n`, N = 16, 18, 20 (own row) | ≤ 20 µs | 14.6 | 14.7 | 14.4 | model, model bench with the sources following a transistor start-up of the bias; `signoff sim` at c1296be, not the release run |
| jitter: integer jitter 10 kHz–25 MHz, worst N (estimate) | ≤ 12 ps | 6.67 | 6.49 | 7.08 | model, model bench with the noise runs |
| fractional_jitter: fractional jitter, worst N (stretch, estimate) | ≤ 55 ps | 30.6 | 28.4 | 36.8 | model, model bench |
| fractional_spur: largest fractional spur, worst N (stretch) | ≤ −35 dBc | -39.5 | -40.7 | -37.5 | model, model bench |
| logic_bench: failed checks of the logic bench | 0 | 0 |  |  | RTL around the model, logic bench |
| logic_reset: outputs unknown after reset (Icarus) | 0 | 0 |  |  | RTL, logic bench |
| monitor_accuracy: monitor error over a 2,048-cycle gate, 0.8–1.0 GHz | ≤ 0.1 % | 0.023 |  |  | RTL around the model, logic bench |
| flow_setup: worst setup slack over the slow and fast corners, 5 % derate | ≥ 0 ns | 0.2860 |  |  | routed logic, flow bench |
| flow_hold: worst hold slack over the slow and fast corners, 5 % derate | ≥ 0 ns | 0.095 |  |  | routed logic, flow bench |
| flow_routing: detailed-routing violations | 0 | 0 |  |  | routed logic, flow bench |
| flow_antenna: antenna violations | 0 | 0 |  |  | routed logic, flow bench |

Random jitter is an estimate from simulated sensitivities and device noise: the ring's impulse
sensitivity from charge kicks in one transient with `.noise` of its devices at frozen points of the
cycle, and the control node's current noise from `.noise` at the lock point, both closed around the
model's loop, at the lock points of N = 16, 18 and 20 (17 and 19 take the worse neighbour).
ngspice's devices are silent in transient, so no transistor run here says anything of random
jitter. The estimate meets its row at every corner, 6.67, 6.49 and 7.08 ps at tt, ss_hot and
ff_cold. At the worst corner, ff_cold, the ring gives 6.58 ps against its 6 ps share (input diode
4.13, sink 4.79, stages 1.83) and the control node 2.24 ps against its 3 ps (R_p and R_d 1.00, V-to-I
1.42, bias mirrors 1.24, DAC 0.62, vref 0.29); the ring's excess stands in `signoff/pending` with
the next attempt. Figures in parentheses are printed but not judged at that corner. Rows judged at
tt alone leave the other corners empty, and the spur, detector and DAC rows sample mismatch at tt.

The phase-noise plot shows the open-loop phase noise by source at ff_cold, the worst corner for
integer jitter, with each source's jitter against its share of the budget, drawn by `python3
doc/plots.py phase_noise` from the model bench's noise records of the release run. The tuning curves
are drawn by the same script from the vco bench at tt of that run.

![Phase noise by source at ff_cold](doc/phase_noise_ff_cold.png)
![Tuning curves at tt](doc/tuning_tt.png)

### The drawn ring

`layout/ring.py` draws the ring with its band bank on the kit's layers (`make layout`, which
`make test` runs first): the three stages, the input diode (48 fingers of 8/4 µm) and sink (34) in
one common-centroid array, the decoupling capacitor, the twelve MIM units (45 units of 2.7 µm), their
switches with a keeper on every plate, the sharpener, and every port labelled in the top cell. The
cell is 10,292 µm² (6,090 before the input mirror grew). Its own configuration, `signoff/ring.toml`, checks DRC (the
kit's KLayout deck and Magic's full rules), LVS with netgen against `spice/ring.spice`, and the
extraction. The table below was read from the extraction of the earlier drawing, with the 4-finger
diode, whose wiring came to 480 fF and which ran at about 0.90 of the schematic's frequency at tt.
The own row `plate_drift` of the ring's configuration holds band 15 within 0.05 % from 0.5 to
2.5 µs after a start.

| net | extracted (fF) | of which to its own plates | of which to the supplies |
|---|---|---|---|
| n1, n2, n3 | 34.6, 37.5, 36.7 | 19.0 each | 11 to 13 |
| ictl | 81.7 | | 48 |
| vgnd | 103.4 | | 67 |
| band3 … band0 | 15.3, 15.0, 13.8, 10.5 | | |
| plates of bits 3, 2, 1, 0 | 16.9, 9.1, 4.8, 2.6 | | 5.1, 2.6, 1.5, 1.1 |

`make layout` takes Magic's extraction (`signoff extract`) and merges its parallel fingers into
instances with `m` (`layout/merge_fingers.py`), keeping every extracted capacitance. The main
configuration simulates that netlist. It gives the ring bench's frequencies within 0.001 % of
Magic's own netlist for less than a third of its CPU time (note *Magic's extraction of the ring was
too slow for the benches*). The planted layout fault leaves out a switch's via to its plate and is
caught by LVS.

![Layout of the ring](doc/ring_layout.png)

### The loop bench

The loop bench (`benches/model.py loop`) runs the two-run form of the architecture at every corner.
It picks the band nearest each target from every band at mid code on the ring alone, fed by the
operating point of bias, DAC and V-to-I. Two open counts on the oscillator core (one gate in place
of the divider's, tap's and buffer's inputs, the ring started from its operating point as the whole
deck starts it) hold the DAC at codes 256 and 768 and count 300 to 400 ns later, which gives K_dac,
the preset, cp_trim and k_I by the trim's equations. At tt these counts read 6.1 ppm above and
15 ppm below the whole deck's, so the trim lands on the same settings (note *Open counts on the
oscillator core*). Fit runs at nine codes give the ring's tuning curve against its input current,
carried onto the open counts. The settling run keeps bias, DAC, V-to-I, PFD, pump and detector as
transistors with the co-simulated `integ` and `mash111`, and replaces the ring and divider by an
XSPICE `d_osc` and a counter fitted at that corner. It closes the loop from the preset and a 1.5 ns
phase error and judges the last 2 µs of 6 µs.

The closed runs then start the whole deck from its own operating point, open at the settled code
for 300 ns, where each pauses, fits five of its own divider edges from the 120 ns before the pause and places its first reference edge
from them (note *Closed runs place their own reference edge*). At ss_hot and ff_cold, and for N = 16.38 at tt, the confirm run closes 300 ps off the lock point for
ten reference cycles (N = 16.38 until the ratio has crossed 16 twice), counts VCO edges in every
divider cycle and checks that the pump, the detector and the offset all move the right way. At tt
the integer case closes twice at the lock point itself, straight into tracking gear through
`integ`'s loop-state override (`OVERRIDE.tracking_gear`, which bring-up uses too), with and without a
200 ps reference step 300 ns after closure, and follows 0.5 µs. The bench stops if either run is in
high gear, has slipped or has moved its code by more than 4 LSB before the step. The difference of
the two runs is the transistor loop's step response. The run without the step is also the confirm
run (counts and power), and the run with the step judges the corrections from the step's 200 ps back
to lock. The model repeats the step from the same start and override, and the settling run's
acquisition, with the fitted ring, the detector deciding where the whole deck's detector decided
(or, where it never changed its decision, the settling run's threshold moved past the run's offsets),
the DAC's LSB from the fit runs, and the pump and V-to-I from the bench's own block runs.

Every bench script starts ngspice through one function (`run_ngspice` in `benches/loop.py`), which
fails a run whose transient ended before its stop time, and the confirm figures fail on a record
that holds fewer closed cycles than asked. A bench runs two simulations at a time, since signoff
gives a command bench one core. The integer case at tt is the sign-off's longest chain, so its runs
take the two places first and every other run of every bench yields the processor to them (nice).

### The whole transistor loop

`make loop` runs the whole transistor loop at tt from closure until settled, integer and fractional,
and writes `doc/results/loop_whole_tt.md`. Its last run was on commit 3e467e6, on the present
control node with the extracted ring: N = 18 read 11.5 ppm and 18.4 ps, locked 1.56 µs after
closure at 6.69 mW, and settled at code 509 from its open-loop preset of 511, where the run on the
earlier control node (c73bec1) had settled 10 codes below its preset. N = 16.38 read 14.5 ppm and
34.6 ps and settled at 359 from 360. Each case took about 82 CPU minutes for its whole run. The
plot below is from that run.

![Lock transient at tt](doc/lock_tt.png)

### Logic, flow, model and crossings

The logic (`rtl/`, `doc/logic.md`) calibrates and closes the loop: band search, a trim from two
monitor counts, the preset, closure at acquisition gain, lock detection, the frequency monitor with
its window and sticky flag, and an APB3 register block. The logic bench closes `purtick_logic` under
cocotb and Verilator around the model's time-domain loop with parameter sets written as test cases
in `tests/cases/logic/`. The model (`model/`) holds the averaged linear budget and the time-domain
loop with the logic's exact arithmetic, and the model bench measures its parameters at each corner
and runs the real logic around it for the lock time.

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow on sky130hd at its slow and fast
Liberty corners with a 5 % derate, and the flow bench reads slack, routing and antenna figures from
the flow's reports, setup and hold each as the worst over both corners. The first runs missed setup
at div_clk (1.15 GHz / 13) by 2.8 ns or more on the modulator's chained accumulators and the
integral path. `integ` registers the detector's decision before its adder and takes the
sigma-delta carry from the registered accumulator, and `mash111` adds each stage's registered
residue, so a decision reaches the DAC code three updates after its edge and the modulator's
sequence is the old one two updates later (note *Setup slack of the logic at div_clk*). The DAC and
ratio pins come straight from flops.

The flow synthesises the logic flat with Yosys's prefix adders in place of the platform's ripple
adders, keeps the div_clk pins on one edge, pads every cell by a site, routes with room on met1 at
global routing, and finds pin access once (note *Run time of the flow*). The earlier
hierarchical flow met setup by 0.0075 ns, but its final extraction left a fifth of the nets without
parasitics, so those figures were read on bare wires. The flow bench now fails on any driver left
unannotated. At 4bbf170 (`signoff sim`, 13.9 minutes, 35.5 CPU minutes) it read 0.172 ns of setup
slack (slow corner) and 0.090 ns of hold slack (fast corner), with no routing or antenna violations.

`make crossings` runs each block's shortest bench at the seven crossings of the ranges that the
sign-off corners leave out, on the drawn ring's extraction as sign-off does, and records them in
`doc/results/crossings.md`. Its last run, at 69cffbe on the redesigned control node, missed 11 of
140 figures, each listed in `signoff/pending`. At 1.71 V with the resistors low the control node's
current runs well above its design value and its sources lose headroom, so the vco bench's supply
pushing reads 13.6 to 52.6 %/V and the band overlap 7.3 % at ss, 125 °C. The lowest frequency reads
0.826 GHz at ff, 1.71 V, 125 °C with the resistors low. That miss follows the floor current's growth
with low resistors, not the supply, because a hand run at ff, 1.89 V, 125 °C with the resistors low
(a crossing that `make crossings` does not run) keeps band 0 at DAC 0 above 0.8 GHz too, and its
calibration at N = 16 ends in ERROR. The DAC's DNL reads 1.18 LSB at code 992 at ff, 1.71 V,
125 °C, a sweep point stopped within ngspice's default reltol (0.003 to 0.045 LSB at every crossing
at reltol 1e-6, in a partial run that wrote no record), and the PFD's reset pulse reads 259.5 and 262.0 ps at ss, 1.71 V, −40 °C against its 150 to
250 ps budget.

## Getting started

Two commands do all the work on a fresh machine, from the project root:

```
make loop      # builds the logic, draws the ring and runs the whole transistor loop at typical, recording its figures
make test      # draws and extracts the ring, unit tests, then `signoff run` on signoff/purtick.toml and signoff/ring.toml
```

`make crossings` runs each block's shortest bench at the crossings of the ranges (about an hour of
CPU) and records them in `doc/results/crossings.md`. `python3 doc/datasheet.py` regenerates the
datasheet's tables from `doc/results/signoff_values.csv`, a copy of a sign-off run's
`build/signoff/purtick/spec/values.csv`.

`.ci/run` installs what the checks use and then runs `make test`: the Python packages of
`requirements.txt`, each pinned at the version in use, and Icarus Verilog, Verilator, ngspice and
KLayout from Debian where their commands are missing. It stops with a message naming each tool that
no package provides where one is missing (`signoff`, Magic, netgen, OpenROAD, Yosys with
`read_slang`, the flow scripts in `$FLOW_HOME`, the kit in `$PDK_ROOT`, ngspice's d_cosim and
`vlnggen`). It passes with an empty HOME and prints `signoff/pending`, the list of rows and parts
that are not met or not built yet.

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim (its `vlnggen` script
builds the co-simulated logic with Verilator), Verilator, Icarus Verilog, Magic and netgen (through
`signoff`), KLayout's Python module, the OpenROAD flow scripts in `$FLOW_HOME`, Python 3.11 with the
packages of `requirements.txt`, and `signoff`, the project's sign-off command. The SKY130 kit is read
from `$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `purtick_analog.spice`, which wires them with the drivers for the logic |
| `rtl/` | SystemVerilog of the logic; `rtl/rtl.mk` builds the co-simulation libraries |
| `benches/` | ngspice decks and bench scripts: the model and loop benches (`model.py`, `loop.py`), the logic bench (`logic.py`, `logic/`), the spur, noise and flow benches, the crossings, the loop's behavioural ring and divider (bench fixtures); `benches/char/` holds block characterisation decks |
| `layout/` | the ring's KLayout script (`ring.py`), the merge of the extraction's fingers, and the layout plot's generator |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `purtick_logic`, and `run.sh` |
| `model/` | the Python loop model: parameters, the logic's calibration arithmetic, `integ` and `mash111` bit for bit, the linear budget and the time-domain loop |
| `measure/` | measurements of simulated records: edges, frequency and phase error, wrdata and VCD readers |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations (`purtick.toml`, `ring.toml`), the locked limits and the pending list |
| `doc/` | the datasheet and its generator, block interfaces, the design review, design notes, plots and recorded runs (`doc/results/`) |
