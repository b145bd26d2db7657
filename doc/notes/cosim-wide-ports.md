# Co-simulated ports wider than 32 bits

The first plan gave the co-simulated top one 49-bit input port. Verilator stores a port of 33 to 64
bits as a 64-bit word, and the Verilator shim of ngspice sets and clears each input bit with
`1 << (msb - index)` on a plain int. For bits 31 and up that shift overflows, so the wrong bits of the
port are written and a write to bit 31 sets the whole upper word. We found this by reading the shim
that `vlnggen` compiles in. Outputs have the same shift, so they must stay at 32 bits or fewer as well.

Verilator also reorders ports. It lists them by storage size (8, 16, 32, then 64 bits), whatever their
names or the order in which they are declared.

Fix: `purtick_cosim` splits the 49 input bits into ports of 8, 16 and 25 bits, one of each storage
size, so Verilator's order is the vector order and d_cosim still sees one input vector. The single
output port is 16 bits. `make cosim` compares the `inputs.h` and `outputs.h` that `vlnggen` generates
with the expected port lists and stops on any difference.
