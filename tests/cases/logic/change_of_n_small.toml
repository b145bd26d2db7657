# Closed-loop change of N by 0.1 upward, in fractional mode throughout
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [18.0, 18.1]
expect = ["retrim"]
