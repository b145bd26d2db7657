# Building the co-simulation library with vlnggen

ngspice's `vlnggen` script names its output after the first source that ends in `.v`. Our sources end
in `.sv`, so it writes a library called `.so` and a build folder called `_obj_dir` in the current
folder. It also refuses to run where an `inputs.h` exists, and ngspice exits with 0 even when
Verilator stops on an error, so a broken source left the old library in place without any message
from make.

Fix: `make cosim` runs `vlnggen` in a fresh `build/cosim/vlnggen` folder, checks that `.so` was made
(printing the build log otherwise), checks the port lists, and only then copies it to
`build/cosim/purtick_cosim.so`. A syntax error in a source now fails the target.
