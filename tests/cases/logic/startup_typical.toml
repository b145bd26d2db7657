# Start-up from reset at the reset value of N, no register written
kind = "startup"
parameters = "tests/cases/model/params_tt.json"
