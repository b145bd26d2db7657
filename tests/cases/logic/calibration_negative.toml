# A band table whose frequency falls with the DAC code
kind = "calibration_failure"
parameters = "tests/cases/model/params_tt.json"
cause = "count"

[scale]
dac_gain = -1.0
