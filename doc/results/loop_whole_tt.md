# Whole transistor loop at tt

Written by `make loop` (the loop bench with LOOP_RUNS=whole) on commit e3df9c4,
2026-12-21, ring extracted from the layout, the other blocks from their schematics.

```
int_freq_error_ppm = 5.10546
int_phase_error_ps = 30.0024
int_phase_error_signed_ps = -30.0024
int_code_drift_lsb = 0.68964
int_lock_after_closure_us = 2.06
int_final_code = 472
int_power_mw = 2.94009
int_band = 9
int_kdac_mhz_per_lsb = 0.176234
int_preset_code = 483
int_cp_trim = 13
int_ki = 14
frac_freq_error_ppm = 25.0993
frac_phase_error_ps = 287.543
frac_phase_error_signed_ps = -287.543
frac_code_drift_lsb = 0.167691
frac_lock_after_closure_us = 1.28
frac_final_code = 362
frac_power_mw = 2.79675
frac_band = 8
frac_kdac_mhz_per_lsb = 0.164117
frac_preset_code = 363
frac_cp_trim = 13
frac_ki = 13
cpu by run: band_sweep_0 58 s, band_sweep_4 65 s, band_sweep_8 68 s, band_sweep_12 71 s, frac_open 594 s, int_open 598 s, frac_whole 4762 s, int_whole 4831 s
```
