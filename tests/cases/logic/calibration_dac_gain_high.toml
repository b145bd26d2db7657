# K_dac at 4.0 of the typical set: the count difference puts cp_trim below 4 (design review R29)
kind = "calibration_failure"
parameters = "tests/cases/model/params_tt.json"
cause = "cp_trim"

[scale]
dac_gain = 4.0
