# Ideal divider edges 0.2 % fast: they gain 40 ps a reference cycle, a slip every 500 cycles
kind = "lock_detector"
parameters = "tests/cases/model/params_tt.json"
frequency_error = 0.002
expect = "slip"
run_us = 30
