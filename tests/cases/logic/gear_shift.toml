# integ's high gear after closure: a reversal of late at update 63 is ignored, one at update 65
# shifts to the tracking gear
kind = "gear_shift"
parameters = "tests/cases/model/params_tt.json"
reversals = [63, 65]
expect = ["high", "low"]
