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

Every figure comes from the schematic (no block is drawn yet) or from the model, whose parameters
are measured from the schematic's blocks in the same run at the same corner. Corners are tt (1.8 V,
27 °C), ss_hot (ss, 1.71 V, 125 °C, resistors and MIM high) and ff_cold (ff, 1.89 V, −40 °C,
resistors and MIM low). The figures come from one run of `make test` (the CI job: unit tests, then
`signoff run` on both configurations) on a clean clone of commit 16f93e9 on 2026-12-21. It took 100
minutes on 8 cores, 74 for the rows and 25 for the three faults, which is over the plan's 45. Both
configurations end `SIGNOFF OPEN`: every row or part that is not met, the job's time included, is on
the pending list, `signoff/pending`, with its reason.

| row | limit | tt | ss_hot | ff_cold | source, bench and run |
|---|---|---|---|---|---|
| tuning_low: lowest frequency, band 0, DAC 0 | ≤ 0.8 GHz | 0.540 | 0.464 | 0.689 | schematic, vco bench |
| tuning_high: highest frequency, band 15, DAC 1023 | ≥ 1.0 GHz | 2.159 | 2.014 | 2.471 | schematic, vco bench |
| band_overlap: least overlap of adjacent bands | ≥ 20 % | 35.2 | 29.2 | 37.8 | schematic, vco bench |
| ring_band_overlap: the ring alone over the loop's current range (own configuration) | ≥ 20 % | 71.3 | 68.4 | 75.4 | schematic, ring bench (`signoff/ring.toml`) |
| tap_low: VCO cycles per tap cycle at 1.0 GHz, fewest | ≥ 16 | 16 | 16 | 16 | schematic, tap bench |
| tap_high: VCO cycles per tap cycle at 1.0 GHz, most | ≤ 16 | 16 | 16 | 16 | schematic, tap bench |
| static_phase_error: detector offset, worst of 30 mismatch samples | ≤ 80 ps | 8.5 |  |  | schematic, bbpd bench |
| static_phase_error_corners: detector offset, nominal devices (own row) | ≤ 80 ps | 1.8 | 9.7 | 1.2 | schematic, bbpd bench |
| divider_count: miscounts at 1.15 GHz, ratios 13 to 24 (own row) | 0 | 0 | 0 | 0 | schematic, divider bench |
| ref_spur: reference spur at lock (tt: worst of 10 mismatch samples) | ≤ −35 dBc | −45.5 |  |  | schematic, spur bench |
| power: whole transistor deck locked at 0.9 GHz | ≤ 14 mW | 2.90 |  |  | schematic, loop bench, run int_step_0 |
| loop_lock_typical: N = 18, largest 1 µs error in the last 2 µs | ≤ 100 ppm | 10.2 |  |  | schematic, loop bench, run int_settle |
| loop_lock_corners: the same at every corner | ≤ 100 ppm | 10.2 | 8.3 | 2.7 | schematic, loop bench, run int_settle |
| loop_fractional_lock: N = 16.38, the same measure | ≤ 100 ppm | 61.1 |  |  | schematic, loop bench, run frac_settle |
| loop_phase_error: N = 18, mean edge offset over the last 2 µs | ≤ 80 ps | 40.1 | (65.5) | (27.8) | schematic, loop bench, run int_settle |
| loop_transistor_count: cycles miscounted on the whole deck | 0 | 0 | 0 | 0 | schematic, loop bench, confirm runs (tt: int_step_0 and frac_confirm) |
| loop_transistor_correction: runs pushed the wrong way | 0 | 0 | 0 | 0 | schematic, loop bench, confirm runs |
| model_agreement: model against whole deck on a 200 ps step | ≤ 20 % | 12.1 |  |  | model and schematic, loop bench, runs int_step_0 and int_step_200 |
| model_acquisition: model against the settling run's DAC code | ≤ 20 % | 18.2 | 17.4 | 12.8 | model and schematic, loop bench, runs int_settle and frac_settle |
| bandwidth_low: least unity-gain frequency, N = 16…20, 16.38, 19.7 | ≥ 0.8 MHz | 0.939 | 1.087 | 0.997 | model, model bench |
| bandwidth_high: greatest unity-gain frequency, same N | ≤ 1.25 MHz | 1.022 | 1.193 | 1.074 | model, model bench |
| phase_margin: least phase margin, same N | ≥ 50° | 72.2 | 68.6 | 74.8 | model, model bench |
| lock_time: end of band search to 100 ppm, real logic under cocotb | ≤ 20 µs | 14.6 | 14.8 | 14.7 | model, model bench (benches/logic/lock.py) |
| jitter: integer jitter 10 kHz–25 MHz, worst N (estimate) | ≤ 12 ps | 19.0 | 20.0 | 18.4 | model, model bench with the noise runs |
| fractional_jitter: fractional jitter, worst N (stretch, estimate) | ≤ 55 ps | 33.7 | 31.7 | 42.5 | model, model bench |
| fractional_spur: largest fractional spur, worst N (stretch) | ≤ −35 dBc | −32.4 | −34.9 | −31.2 | model, model bench |
| logic_bench: failed checks of the logic bench | 0 | 0 |  |  | RTL around the model, logic bench |
| logic_reset: outputs unknown after reset (Icarus) | 0 | 0 |  |  | RTL, logic bench |
| monitor_accuracy: monitor error over a 2,048-cycle gate, 0.8–1.0 GHz | ≤ 0.1 % | 0.026 |  |  | RTL around the model, logic bench |
| flow_setup, flow_hold, flow_routing, flow_antenna | | | | | not built yet (the OpenROAD flow) |

Random jitter is an estimate from simulated sensitivities and device noise: the ring's impulse
sensitivity from charge kicks in one transient with `.noise` of its devices at frozen points of the
cycle, and the control node's current noise from `.noise` at the lock point, both closed around the
model's loop. ngspice's devices are silent in transient, so no transistor run here says anything of
random jitter. The estimate misses its row by about 60 %: the ring's input diode (12.5 ps) and the
control node's current noise (13 to 15 ps, V-to-I and bias) are both over their shares of the
budget. Figures in parentheses are printed but not judged at that corner. Rows judged at tt alone
leave the other corners empty, and the spur and detector rows sample mismatch at tt.

The plot shows the open-loop phase noise by source at ss_hot, the worst corner for integer jitter,
at the lock point of N = 18 (band 9, code 689). It was drawn by `python3 benches/noise.py 9 689 13
PLOT` with the CI job's ss_hot header and netlist (commit 16f93e9); that script's own first-order
estimate reads 17.9 ps there, the model's 20.0 ps.

![Phase noise by source at ss_hot](doc/phase_noise_ss_hot.png)
![Tuning curves at tt](doc/tuning_tt.png)

### The loop bench

The loop bench (`benches/model.py loop`) runs the two-run form of the architecture at every corner.
Two open runs of the whole transistor deck hold the DAC at codes 256 and 768 from their start and
count the ring 300 to 400 ns later, which gives K_dac, the preset, cp_trim and k_I by the trim's
equations. A fit run measures the oscillator core against its input current at nine codes. The
settling run keeps bias, DAC, V-to-I, PFD, pump and detector as transistors with the co-simulated
`integ` and `mash111`, and replaces the ring and divider by an XSPICE `d_osc` and a counter fitted
at that corner. It closes the loop from the preset and a 1.5 ns phase error and judges the last
2 µs of 6 µs. A probe run then starts the whole deck from its own operating point at the settled
code, and the closed runs place the reference 300 ps from the lock point and close the loop. They
count VCO edges in every divider cycle and check that the pump, the detector and the offset all move
the right way. At tt the integer case closes twice for 1.3 µs, with and without a 200 ps reference
step 300 ns after closure, and the difference of the two runs is the transistor loop's step
response. The model repeats the step and the settling run's acquisition with parameters from the
bench's own block runs (pump, V-to-I, PFD, detector, DAC) and the fitted ring. At tt the bench
took 120 CPU minutes in the CI job, its own block runs included, and its longest chain of runs about
34 CPU minutes (the two step runs 1,100 s each).

### The whole transistor loop

`make loop` runs the whole transistor loop at tt from closure until settled, integer and fractional,
and writes `doc/results/loop_whole_tt.md`. The record there is from commit b8c9ac3, before the ring's
input devices went to 4 µm and the bias gained its sub-kilohertz filters, and it was not rerun on
this commit: N = 18 read 8.2 ppm and 42.4 ps, locked 2.4 µs after closure, and N = 16.38 read
21.9 ppm, with 2.89 mW, in 68 and 71 CPU minutes.

![Lock transient at tt](doc/lock_tt.png)

### Logic, model and crossings

The logic (`rtl/`, `doc/logic.md`) calibrates and closes the loop: band search, a trim from two
monitor counts, the preset, closure at acquisition gain, lock detection and an APB3 register block.
The logic bench closes `purtick_logic` under cocotb and Verilator around the model's time-domain loop
with parameter sets written as test cases in `tests/cases/logic/`. The model (`model/`) holds the
averaged linear budget and the time-domain loop with the logic's exact arithmetic, and the model
bench measures its parameters at each corner and runs the real logic around it for the lock time.

`make crossings` runs each block's shortest bench at the seven crossings of the ranges that the
sign-off corners leave out, and records them in `doc/results/crossings.md`. Its one run found the
band overlap short at cold with the passives high (7.1 % at ff, 1.89 V), tuning_low at 0.816 GHz
at ff, 1.71 V, 125 °C with the passives low, and the PFD's reset pulse over its budget at ss cold.
These are listed in `signoff/pending`. That run was made while the ring and bias mends were landing
and must be repeated.

## Getting started

Two commands do all the work on a fresh machine, from the project root:

```
make loop      # builds the logic and runs the whole transistor loop at typical, recording its figures
make test      # unit tests, then `signoff run` on signoff/purtick.toml and signoff/ring.toml
```

`make crossings` runs each block's shortest bench at the crossings of the ranges (about 105 CPU
minutes) and records them in `doc/results/crossings.md`.

`.ci/run` installs what the checks use (Python packages from `requirements.txt`, and Debian packages
where a command is missing) and then runs `make test`. It prints `signoff/pending`, the list of rows and
parts that are not met or not built yet.

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim (its `vlnggen` script
builds the co-simulated logic with Verilator), Verilator, Icarus Verilog, Python 3.11 with the packages
of `requirements.txt`, and `signoff`, the project's sign-off command. The SKY130 kit is read from
`$PDK_ROOT`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `purtick_analog.spice`, which wires them with the drivers for the logic |
| `rtl/` | SystemVerilog of the logic; `rtl/rtl.mk` builds the co-simulation libraries |
| `benches/` | ngspice decks and bench scripts: the model and loop benches (`model.py`, `loop.py`), the logic bench (`logic.py`, `logic/`), the spur and noise benches, the crossings, the loop's behavioural ring and divider (bench fixtures); `benches/char/` holds block characterisation decks |
| `model/` | the Python loop model: parameters, the logic's calibration arithmetic, `integ` and `mash111` bit for bit, the linear budget and the time-domain loop |
| `measure/` | measurements of simulated records: edges, frequency and phase error, wrdata and VCD readers |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations (`purtick.toml`, `ring.toml`), the locked limits and the pending list |
| `doc/` | block interfaces, the design review, design notes, plots and recorded runs (`doc/results/`) |
