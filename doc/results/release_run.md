# Release run

`signoff run --release` ran once on both configurations at commit b5a85cb on 2026-12-22, in the
project's own tree on this machine, the ring's configuration with `-j 2` beside the main one, as
`make signoff` starts them. `make crossings` and part of a `make loop` ran beside it, so its times
are those of a loaded machine. Below are the checks and verdicts that each configuration printed,
copied from its output with the notes left out.

| configuration | wall time | verdict |
|---|---|---|
| `signoff/ring.toml` | 5.8 minutes | SIGNOFF PASS |
| `signoff/purtick.toml` | 77.0 minutes | SIGNOFF PASS |

Every row of the main configuration was met at every corner (32 of 32 items, 62.9 minutes for the
rows) and its three faults were caught (14.0 minutes). No row, cell or fault of the specification
was open. The project's own items of `signoff/pending`, which signoff prints and does not judge,
stayed open at that commit: the misses at the crossings of the ranges (the PFD's reset pulse at
ss, 1.71 V, −40 °C; the bias's headroom at 1.71 V with low resistors; the DAC's carry at ff,
1.71 V, 125 °C), the findings not yet mended (oscillator_count_start, whole_loop_code_offset,
fractional_bang_bang_gain, bbpd_late_settling, flow_setup_fragile, slip_window_phase_coverage,
model_acquisition_margin, whole_deck_threshold, ring_noise_share) and ci_time.

## signoff/ring.toml

```
signoff 1.6c: ring (analog, sky130); logs in build/signoff/ring
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 11 s
PASS  spec         3 of 3 items passed, 339 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 6 s
figures: ring.area_um2=10292
SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals
```

## signoff/purtick.toml

```
signoff 1.6c: purtick (models, sky130); logs in build/signoff/purtick
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: Purtick's blocks are analog and mixed-signal; the specification's rows judge them, not Liberty
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: Purtick's blocks are analog and mixed-signal; the specification's rows judge them, not Liberty
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: Purtick's blocks are analog and mixed-signal; the specification's rows judge them, not Liberty
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: Purtick's blocks are analog and mixed-signal; the specification's rows judge them, not Liberty
PASS  spec         32 of 32 items passed, 3776 s
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 842 s
SIGNOFF PASS purtick: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
