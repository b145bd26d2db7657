# The model held open off frequency (design review R8): lock must stay low
kind = "held_open"
parameters = "tests/cases/model/params_tt.json"
offsets = [0.01, 0.03, 0.10]
hold_us = 30
