# Closed-loop change of N by 1.6 upward, FRAC written before N_INT (design review R27). On this
# table the loop locks at 16.2 near code 563 with a count difference of 26, so the feed-forward of
# 1.6·8192/26 = 504 LSB would take the code past 959, and the one change must relock through band
# search. Written as two changes, 16.8 would have retrimmed first.
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [16.2, 17.8]
expect = ["relock"]
order = "frac_first"
