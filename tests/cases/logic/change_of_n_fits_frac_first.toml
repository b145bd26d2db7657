# Closed-loop change from 18.9 to 19.1 with K_dac at 0.6 of typical, FRAC written first (design
# review R27). The step of 0.2 fits the DAC range as one retrim. Taken as two changes, FRAC first
# would step down to 18.1 and back up by 1.0, two feed-forwards of about -385 and +481 LSB.
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [18.9, 19.1]
expect = ["retrim"]
order = "frac_first"

[scale]
dac_gain = 0.6
