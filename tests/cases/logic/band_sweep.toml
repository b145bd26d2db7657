# Band search on the typical table from N = 16 to 20 in steps of 1/64 (design review R3)
kind = "band_sweep"
parameters = "tests/cases/model/params_tt.json"
n_from = 16.0
n_to = 20.0
n_step = 0.015625
