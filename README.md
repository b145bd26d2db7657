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

Every figure comes from the schematic (no block is drawn yet). Corners are tt (1.8 V, 27 °C), ss_hot
(ss, 1.71 V, 125 °C, resistors and MIM high) and ff_cold (ff, 1.89 V, −40 °C, resistors and MIM
low). The sign-off figures come from one run of `make test` (the CI job, `signoff run` on both
configurations) on a clean clone of commit 0c9c096 on 2026-12-20, which took 46 minutes on 8 cores.
The whole transistor loop figures come from `make loop` on commit b8c9ac3, recorded in
`doc/results/loop_whole_tt.md`.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| tuning_low: lowest frequency, band 0, DAC 0 | ≤ 0.8 GHz | 0.517 | 0.433 | 0.671 | schematic, vco bench |
| tuning_high: highest frequency, band 15, DAC 1023 | ≥ 1.0 GHz | 2.005 | 1.827 | 2.365 | schematic, vco bench |
| band_overlap: least overlap of adjacent bands | ≥ 20 % | 39.0 | 39.4 | 43.0 | schematic, vco bench |
| ring_band_overlap: the ring alone over the loop's current range | ≥ 20 % | 74.8 | 72.5 | 78.2 | schematic, ring bench (`signoff/ring.toml`) |
| tap_low / tap_high: VCO cycles per tap cycle at 1.0 GHz | = 16 | 16 / 16 | 16 / 16 | 16 / 16 | schematic, tap bench |
| static_phase_error: detector offset, worst of 30 mismatch samples | ≤ 80 ps | 8.5 | | | schematic, bbpd bench |
| divider_count (own row): miscounts at 1.15 GHz, ratios 13 to 24 | 0 | 0 | 0 | 0 | schematic, divider bench |
| loop_lock_typical / loop_lock_corners: N = 18, largest 1 µs error in the last 2 µs | ≤ 100 ppm | 11.6 | 11.9 | 1.8 | schematic, loop bench, settling run |
| loop_fractional_lock: N = 16.38, same measure | ≤ 100 ppm | 26.5 | | | schematic, loop bench, settling run |
| loop_phase_error: N = 18, mean edge offset over the last 2 µs | ≤ 80 ps | 40.8 | (64.5) | (27.8) | schematic, loop bench, settling run |
| loop_transistor_count: cycles miscounted on the whole deck | 0 | 0 | 0 | 0 | schematic, loop bench, confirm runs |
| loop_transistor_correction: runs pushed the wrong way | 0 | 0 | 0 | 0 | schematic, loop bench, confirm runs |
| power: whole transistor deck locked at 0.9 GHz | ≤ 14 mW | 2.90 | | | schematic, loop bench, integer confirm run |

Figures in parentheses are printed but not judged at that corner. At tt the whole transistor loop
(`make loop`) reads 8.2 ppm and 42.4 ps at N = 18, locked 2.4 µs after closure, and 21.9 ppm at
N = 16.38, with 2.89 mW. It ran 68 and 71 CPU minutes.

The loop bench runs the two-run form of the architecture at every corner. An open run of the whole
transistor deck counts the ring at DAC codes 256 and 768, each 300 ns after its code step, and sets
the preset, cp_trim and k_I with the trim's equations (at tt: K_dac = 0.181 MHz/LSB, preset 373,
cp_trim 12, k_I 13). A settling run then keeps bias, DAC, V-to-I, PFD, pump and detector as
transistors with the co-simulated `integ` and `mash111`, and replaces the ring and divider by an
XSPICE `d_osc` and a counter, fitted to the oscillator core at that corner. It closes the loop from
the preset and a 1.5 ns phase error and judges the last 2 µs of 6 µs. Probe and confirm runs then
start the whole transistor deck from its own operating point at the settled code, place the
reference 300 ps from the lock point, and close the loop for ten reference cycles (N = 16.38: until
the ratio has crossed 16 twice). They count VCO edges in every divider cycle and check that the
pump, the detector and the offset all move the right way. Power covers the analog blocks and the
output load, not the logic. A loop corner costs 25 to 30 CPU minutes, tt with its fractional case
about 50. None of these noiseless runs says anything of random jitter.

![Lock transient at tt](doc/lock_tt.png)
![Tuning curves at tt](doc/tuning_tt.png)

Rows of the specification that are not built yet (bandwidth, phase margin, lock time, jitter,
reference spur, monitor accuracy, the model's agreement and acquisition, the logic bench and the
flow) are listed in `signoff/pending` with their reasons, and so are the parts still to build and
the findings that wait for their block's owner.

## Getting started

Two commands do all the work on a fresh machine, from the project root:

```
make loop      # builds the logic and runs the whole transistor loop at typical, recording its figures
make test      # unit tests, then `signoff run` on signoff/purtick.toml and signoff/ring.toml
```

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
| `benches/` | ngspice decks, the loop bench script and its behavioural ring and divider (bench fixtures); `benches/char/` holds block characterisation decks |
| `model/` | Python: measurement of edge records, the MASH sequence, the trim equations |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two configurations (`purtick.toml`, `ring.toml`), the locked limits and the pending list |
| `doc/` | block interfaces, the design review, design notes, plots and recorded runs (`doc/results/`) |
