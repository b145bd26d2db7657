# Ideal divider edges 0.2 % fast: they gain 40 ps a reference cycle, a slip every 500 cycles.
# The run covers the latest detection over the markers' phase, 1,068 cycles (21.4 us).
kind = "lock_detector"
parameters = "tests/cases/model/params_tt.json"
frequency_error = 0.002
expect = "slip"
run_us = 30
