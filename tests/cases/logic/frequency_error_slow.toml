# Ideal divider edges 0.2 % slow: they lose 40 ps a reference cycle, the other side of the window.
# The run covers the latest detection over the markers' phase, 1,068 cycles (21.4 us).
kind = "lock_detector"
parameters = "tests/cases/model/params_tt.json"
frequency_error = -0.002
expect = "slip"
run_us = 30
