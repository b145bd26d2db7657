# Reset values and read-back of every register
kind = "registers"
parameters = "tests/cases/model/params_tt.json"
