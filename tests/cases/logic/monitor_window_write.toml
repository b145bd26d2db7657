# Locked at N = 18, the window opened, the gate halved and the halved window written halfway through
# a gate, then a window excluding the counts written halfway through a gate
kind = "monitor_window_write"
parameters = "tests/cases/model/params_tt.json"
short_gate = 1024
margin = 2
