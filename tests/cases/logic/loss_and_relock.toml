# The ring held 3 % fast while locked until lock clears, then released: the logic relocks
kind = "loss_and_relock"
parameters = "tests/cases/model/params_tt.json"
offset = 0.03
