# Characterisation decks named the kit by its path

The decks in `benches/char/` and the crossings script loaded the models from the folder where the
kit lies on our machines, so on a machine with the kit elsewhere they failed or, worse, read another
copy. They now take it from `$PDK_ROOT`.

ngspice 45 expands an environment variable in a `.lib` or `.include` path only in the bare form
`$PDK_ROOT/sky130A/...` (quoted or not). `${PDK_ROOT}` and `$(PDK_ROOT)` stop the run with "Cannot
read environmental variable {PDK_ROOT}". With PDK_ROOT unset the bare form stops with "Cannot read
environmental variable PDK_ROOT" and exit code 1, and with PDK_ROOT empty the library is not found,
so a deck never runs on models from elsewhere.

The crossings script writes its own model includes for each crossing. It reads PDK_ROOT itself and
stops with a message when the variable is unset or the folder holds no sky130A models.
