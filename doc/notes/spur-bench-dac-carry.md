# The spur bench judged the DAC only at its own lock code

The first spur bench toggled the DAC's LSB around the interpolated lock code alone. Nominal tt
then locks at 369.6, where the update moves two bits, and read −75.4 dBc. Among the ten mismatch
samples the spread was 35 dB. Sample 7 locked at code 127.9, and each update between 127 and 128
switches eight binary cells. That run read −50.3 dBc with 33.8 nA of ripple at f_ref, against
0.6 to 7 nA where few bits move. The rising and the falling update each leave a glitch of the same
sign on the control current, so the glitch lands at f_ref and not only at f_ref/2.

Where the loop locks depends on N and on the part, so a lock code that puts every update across
the major carry is as likely as any other. The bench now runs a second ripple at codes 511 and
512, at the same lock skew, trim and gain, and judges the worse of the two runs. At nominal
devices the carry run reads −58.1 dBc at tt, −58.8 at ss_hot and −60.1 at ff_cold. The mismatch
samples have not been rerun with the carry run yet.
