# Start-up on a band table slowed to 0.8 of the schematic's, as an extracted ring may run
kind = "startup"
parameters = "tests/cases/model/params_tt.json"
n = 18.0

[scale]
speed = 0.8
