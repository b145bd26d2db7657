# Closed-loop change of N by one downward, integer mode
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [20.0, 19.0]
expect = ["retrim"]
