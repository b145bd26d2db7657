# Codes 511 and 512 across the clock domains with every synchroniser resolving at random
# (design review R9)
kind = "crossing"
parameters = "tests/cases/model/params_tt.json"
alternate_ps = 2.0
writes = 40
reads = 200
