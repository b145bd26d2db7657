# Whole transistor loop at tt

Written by `make loop` (the loop bench with LOOP_RUNS=whole) on commit c73bec1,
2026-12-21, ring extracted from the layout, the other blocks from their schematics.

```
int_freq_error_ppm = 5.71373
int_phase_error_ps = 24.4955
int_phase_error_signed_ps = -24.4955
int_code_drift_lsb = 0.685159
int_lock_after_closure_us = 2.14
int_final_code = 473
int_power_mw = 2.94067
int_band = 9
int_kdac_mhz_per_lsb = 0.176234
int_preset_code = 483
int_cp_trim = 13
int_ki = 14
frac_freq_error_ppm = 27.1722
frac_phase_error_ps = 264.439
frac_phase_error_signed_ps = -264.439
frac_code_drift_lsb = 0.0986771
frac_lock_after_closure_us = 1.04
frac_final_code = 361
frac_power_mw = 2.79597
frac_band = 8
frac_kdac_mhz_per_lsb = 0.164117
frac_preset_code = 363
frac_cp_trim = 13
frac_ki = 13
cpu by run: band_sweep_0 115 s, band_sweep_8 134 s, int_open 487 s, frac_open 485 s, frac_whole 4118 s, int_whole 4129 s
```
