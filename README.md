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

RESULTS_TABLE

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
