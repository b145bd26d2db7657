# Start-up with K_dac 40 % below the typical set
kind = "startup"
parameters = "tests/cases/model/params_tt.json"
n = 18.0

[scale]
dac_gain = 0.6
