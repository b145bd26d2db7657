# Integer N = 16 to fractional 16.38 and back, with the loop closed
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [16.0, 16.38, 16.0]
expect = ["retrim", "retrim"]
mode_change = true
