# Two changes of N loaded back to back, 16.2 to 16.8 and at once on to 17.8 (design review R27). The
# first retrims to near code 752. Judged from the code before it (563), the second would reach 878
# and retrim into saturation, and judged from a code read back after the first feed-forward it
# reaches about 1,067 and must relock. The writes start 16 reference cycles after a readback, so
# that the first feed-forward lands just after the next code is held.
kind = "change_of_n"
parameters = "tests/cases/model/params_tt.json"
sequence = [16.2, 16.8, 17.8]
expect = ["retrim", "relock"]
back_to_back = true
delay_cycles = 16
