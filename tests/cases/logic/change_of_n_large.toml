# Closed-loop change of N by 1.6 upward, past the detector's range without feed-forward
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [16.2, 17.8]
