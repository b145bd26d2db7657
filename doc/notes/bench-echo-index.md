# Indexed vector in a bench echo voided the run

The divider bench reported each miscounted cycle with `echo "... $&expected[k]"`. ngspice does not
expand an indexed vector in `$&`, so every such echo raised `Error: &expected[k]: no such
variable`, and signoff voids a run with any ngspice error. The clean divider never reached that line,
which hid the slip until the planted fault produced miscounts.

The fix was to copy the element into a scalar first (`let want = expected[k]`) and echo `$&want`.
A bench's failure path has to be run as well as its pass path, here by running the fault.
