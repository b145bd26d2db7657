# A change of N in two writes was judged on a stale code

Each write of N_INT or FRAC used to be a change of N of its own. Going from 16.2 to 17.8 by FRAC and
then N_INT retrimmed to 16.8 first, with a feed-forward from code 563 to about 752, and the second
retrim then judged 17.8 on the DAC code read back at the lock detector's last marker. The code is
held only every 64 div cycles, so when the second range test came within one interval of the first
feed-forward it still read 563, found 878 inside the range and fed forward into saturation. The loop
then slipped until the lock detector forced a relock. The logic bench's case passed anyway, because
it only checked that a relock had happened at some point.

Fix: N_INT and FRAC are buffered in the register block, and every write of CONTROL loads both into
the ratio in force with its own frac_mode, so a new N is one change in either write order. The
sequencer also counts the codes read back since it last moved the DAC (closure or a feed-forward),
and a retrim's range test waits for the second of them. The first may have been held before the
feed-forward landed, the second was held 64 div cycles later.

The cases `change_of_n_large_frac_first` and `change_of_n_large_n_int_first` write 16.2 to 17.8 in
both orders and require the loop to open within 256 reference cycles with no feed-forward before
it. `change_of_n_fits_frac_first` and `change_of_n_fits_n_int_first` go from 18.9 to 19.1 at 0.6 of
the typical K_dac, where either register alone would step by 0.8 or 1.0, and require a single
feed-forward of the whole step. `change_of_n_back_to_back` loads 16.8 and at once 17.8, timed from
a readback so that the first feed-forward lands just after a code is held. On the old logic it fed
forward twice and saturated the DAC, and now it relocks from a code read after the first step.
