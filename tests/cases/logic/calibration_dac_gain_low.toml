# K_dac at 0.35 of the typical set: the count difference puts cp_trim above 31 (design review R29)
kind = "calibration_failure"
parameters = "tests/cases/model/params_tt.json"
cause = "cp_trim"

[scale]
dac_gain = 0.35
