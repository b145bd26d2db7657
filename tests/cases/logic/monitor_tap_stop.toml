# Locked at N = 18, the tap alone stops with the divider running, and later runs again
kind = "monitor_tap_stop"
parameters = "tests/cases/model/params_tt.json"
timeout_cycles = 64
