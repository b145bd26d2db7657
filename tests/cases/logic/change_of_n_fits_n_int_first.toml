# Closed-loop change from 18.9 to 19.1 with K_dac at 0.6 of typical, N_INT written first (design
# review R27): one retrim with no loss of lock. Taken as two changes, N_INT first would step to
# 19.9, past code 959, and relock.
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [18.9, 19.1]
expect = ["retrim"]
order = "n_int_first"

[scale]
dac_gain = 0.6
