# Ideal divider edges 0.2 % slow from a reference marker taken 1 ns before its reference edge: lock
# must clear once the divider has moved 1.05 cycles (527 to 593 reference cycles), not 2.05.
kind = "lock_detector"
parameters = "tests/cases/model/params_tt.json"
frequency_error = -0.002
reference_offset_ps = -1000
expect = "slip"
run_us = 32
