# A flat band table: the trim's two counts are equal
kind = "calibration_failure"
parameters = "tests/cases/model/params_tt.json"
cause = "count"

[scale]
flat = true
