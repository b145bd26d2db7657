# Closed-loop change of N by 1.6 upward, N_INT written before FRAC (design review R27): as with
# FRAC first, one change that relocks through band search, where 17.2 would have retrimmed first
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [16.2, 17.8]
expect = ["relock"]
order = "n_int_first"
