# Reset of the co-simulated logic needs an edge

In the first Icarus run of `tb_mash111`, `rst_n` started low from its declaration and the ratio read
`x` until the first clock. A flop with an asynchronous reset acts on the falling edge in simulation,
and a signal that starts low never makes one. Verilator under d_cosim does the same, because its
inputs start at 0 and nothing changes when the deck drives `rst_n` low at time zero. A run of the
smoke deck with `rst_n` low from the start read gear_high = 0 before the first update: the registers
were in Verilator's zero state, not in reset.

Fix: the testbenches and the smoke deck start `rst_n` high and pull it low for a few nanoseconds
before the first div_clk edge. A deck that co-simulates the logic must do the same. The outputs before
the first update are also made safe: until then `code` shows `preset` and `ratio` shows `n_int`, and
the first update loads the preset whatever `closed` is, so a deck can start with the loop closed
without the DAC or the divider seeing a zero code for the first reference cycle.
