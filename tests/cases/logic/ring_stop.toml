# The ring stops while locked (ring_en forced low at the model)
kind = "ring_stop"
parameters = "tests/cases/model/params_tt.json"
wait_us = 50
