# The reset test could not see the registers

The Icarus reset test drove `psel` low throughout and counted outputs with an x or z bit. With `psel`
low `prdata` reads zero whatever the registers hold, so a register left without a reset still
passed. Leaving the monitor's `measurements` counter without its reset showed it: MONITOR_COUNT read
unknown and the test still reported no unknown output.

Fix: after the outputs are printed the test reads every address of the register map once over APB.
Every bit of every read and every output is compared with its expected value, the register map's
reset value for a read, except that STATUS shows the sequencer in BIAS and integ's gear high by
then. An unknown bit or a wrong value counts one in `reset_unknown_outputs`. The unit tests remove
the reset of `measurements`, change the reset of `run_lock` and drop the driver of `outbuf_en`, and
each must count once.
