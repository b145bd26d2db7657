# Whole transistor loop at tt

Written by `make loop` (the loop bench with LOOP_RUNS=whole) on commit 3e467e6,
2026-12-22, ring extracted from the layout, the other blocks from their schematics.

```
int_freq_error_ppm = 11.5269
int_phase_error_ps = 18.3511
int_phase_error_signed_ps = -18.3511
int_code_drift_lsb = 0.0748985
int_lock_after_closure_us = 1.56
int_final_code = 509
int_power_mw = 6.69304
int_band = 9
int_kdac_mhz_per_lsb = 0.168622
int_preset_code = 511
int_cp_trim = 13
int_ki = 14
frac_freq_error_ppm = 14.5115
frac_phase_error_ps = 34.6139
frac_phase_error_signed_ps = -34.6139
frac_code_drift_lsb = 0.0264071
frac_lock_after_closure_us = 1.22
frac_final_code = 359
frac_power_mw = 6.5352
frac_band = 8
frac_kdac_mhz_per_lsb = 0.158044
frac_preset_code = 360
frac_cp_trim = 13
frac_ki = 14
cpu by run: band_sweep_0 212 s, band_sweep_8 265 s, int_open 725 s, frac_open 725 s, frac_whole 4899 s, int_whole 4936 s
```
