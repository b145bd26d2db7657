# late reverses at every update for the first 56 after closure, then holds
kind = "gear_shift"
parameters = "tests/cases/model/params_tt.json"
alternate_updates = 56
