# Bring-up: held open 24 LSB off the lock code until lock clears, then closed through the
# override at the lock code with tracking gear set
kind = "override_closure"
parameters = "tests/cases/model/params_tt.json"
offset_lsb = 24
reads = 50
lock_us = 15
