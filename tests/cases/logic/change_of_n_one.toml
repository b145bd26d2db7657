# Closed-loop change of N by one upward in integer mode, inside the DAC range with its feed-forward
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [16.0, 17.0]
expect = ["retrim"]
