# A band table slowed to 0.40: no band reaches 0.9 GHz by code 959, so the preset lies outside the
# range in band 15 and there is no faster neighbour (design review R29)
kind = "calibration_failure"
parameters = "tests/cases/model/params_tt.json"
cause = "preset"

[scale]
speed = 0.40
