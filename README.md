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

All figures are from the schematic (no block is drawn yet) and come from one run of
`signoff run signoff/purtick.toml` on commit 50301d1 (run of 2026-12-20, the project's CI job on a
clean clone). Corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, resistors and MIM high) and
ff_cold (ff, 1.89 V, −40 °C, resistors and MIM low).

| row | limit | tt | ss_hot | ff_cold | source and bench |
|---|---|---|---|---|---|
| tuning_low: lowest frequency, band 0, DAC 0 | ≤ 0.8 GHz | 0.518 | 0.435 | 0.672 | schematic, vco |
| tuning_high: highest frequency, band 15, DAC 1023 | ≥ 1.0 GHz | 2.019 | 1.855 | 2.373 | schematic, vco |
| band_overlap: least overlap of adjacent bands | ≥ 20 % | 38.1 | 36.8 | 42.5 | schematic, vco |
| tap_low / tap_high: VCO cycles per tap cycle at 1.0 GHz | = 16 | 16 / 16 | 16 / 16 | 16 / 16 | schematic, tap |
| static_phase_error: detector offset, worst of 30 mismatch samples | ≤ 80 ps | 8.5 | | | schematic, bbpd |
| divider_count (own row): miscounts at 1.15 GHz, ratios 13 to 24 | 0 | 0 | 0 | 0 | schematic, divider |
| power: whole transistor loop locked near 0.9 GHz | ≤ 14 mW | 2.89 | | | schematic, loop (integer run) |
| loop_fractional_lock: N = 16.38, largest 1 µs error in the last 2 µs | ≤ 100 ppm | 33 | | | schematic, loop |
| loop_lock_typical / loop_lock_corners: N = 18, same measure | ≤ 100 ppm | 248 (missed) | 241 (missed) | did not finish | schematic, loop |
| loop_phase_error: mean edge offset over the last 2 µs | ≤ 80 ps | void (code moved 5.6 LSB) | | | schematic, loop |

The loop figures come from one simulation each of the whole transistor netlist, with `integ` and
`mash111` co-simulated through d_cosim. The preset code, cp_trim and k_I come from an open-loop count
of the same deck at DAC codes 256 and 768 (at tt: K_dac = 0.181 MHz/LSB, preset 376, cp_trim 12,
k_I 13). The integer loop at tt locks, but only 2.7 µs after closure, later than the bench waits
before its judged window, so its rows are not met yet (`doc/notes/loop-preset-offset.md`). Power
covers the analog blocks and the output load, not the logic. The closed-loop runs took 53 to 55 minutes
of CPU time each. The noiseless runs say nothing of random jitter.

![Lock transient at tt](doc/lock_tt.png)
![Tuning curves at tt](doc/tuning_tt.png)

Rows of the specification that are not built yet (bandwidth, phase margin, lock time, jitter,
reference spur, monitor accuracy, the model's agreement, the logic bench and the flow) are listed in
`signoff/pending` with their reasons, and so are the parts still to build.

## Getting started

Two commands do all the work on a fresh machine, from the project root:

```
make loop      # builds the logic and runs the whole transistor loop at typical, printing its figures
make test      # unit tests, then `signoff run signoff/purtick.toml` over every bench and corner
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
| `rtl/` | SystemVerilog of the logic; `rtl/rtl.mk` builds the co-simulation library |
| `benches/` | ngspice decks and the loop bench script; `benches/char/` holds block characterisation decks |
| `model/` | Python: measurement of edge records, the MASH sequence, the trim equations |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block interfaces, the design review, design notes and plots |
