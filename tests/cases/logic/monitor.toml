# Monitor counts over a 2,048-cycle gate from 0.8 to 1.0 GHz
kind = "monitor"
parameters = "tests/cases/model/params_tt.json"
gate = 2048
frequencies_ghz = [0.8, 0.8437, 0.8873, 0.9, 0.9311, 0.9748, 1.0]
