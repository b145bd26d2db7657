# Monitor readings over a 2,048-cycle gate on the model locked from 0.8 to 1.0 GHz, with a window of
# +-1 % about each expected count written before the ring starts
kind = "monitor"
parameters = "tests/cases/model/params_tt.json"
gate = 2048
window_pct = 1.0
frequencies_ghz = [0.8, 0.8437, 0.8873, 0.9, 0.9311, 0.9748, 1.0]
