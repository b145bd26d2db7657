# Locked at N = 18, counts just inside and just outside each limit of the window: the flag stays
# low inside, rises outside and holds until STATUS clears it. The gate is shortened to 512 cycles
# to save time, since the compare does not depend on its length.
kind = "monitor_window"
parameters = "tests/cases/model/params_tt.json"
gate = 512
observed = 3
