# Ideal divider edges alternating 2 ps either side of the reference edge: no slip
kind = "lock_detector"
parameters = "tests/cases/model/params_tt.json"
alternate_ps = 2.0
expect = "no_slip"
run_us = 30
