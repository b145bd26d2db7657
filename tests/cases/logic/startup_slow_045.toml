# Start-up on a band table slowed to 0.45 of the schematic's, the slowest an extracted ring may
# run. At N = 18 the preset then lies near the top of band 15.
kind = "startup"
parameters = "tests/cases/model/params_tt.json"
n = 18.0

[scale]
speed = 0.45
