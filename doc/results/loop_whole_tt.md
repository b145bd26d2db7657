# Whole transistor loop at tt

Written by `make loop` (benches/loop.py with LOOP_RUNS=whole) on commit b8c9ac3,
2026-12-20, schematic netlist.

```
int_freq_error_ppm = 8.23169
int_phase_error_ps = 42.403
int_code_drift_lsb = 0.639959
int_lock_after_closure_us = 2.42
int_final_code = 359
int_power_mw = 2.8927
int_band = 8
int_kdac_mhz_per_lsb = 0.18127
int_preset_code = 373
int_cp_trim = 12
int_ki = 13
frac_freq_error_ppm = 21.884
frac_phase_error_ps = 227.883
frac_code_drift_lsb = 0.118451
frac_lock_after_closure_us = 1.32
frac_final_code = 620
frac_power_mw = 2.85877
frac_band = 6
frac_kdac_mhz_per_lsb = 0.15566
frac_preset_code = 621
frac_cp_trim = 13
frac_ki = 14
cpu by run: band_sweep 149 s, frac_open 526 s, int_open 561 s, frac_whole 4068 s, int_whole 4285 s
```
