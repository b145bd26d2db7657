# Setup slack of the logic at div_clk

The first run of the stock flow closed hold, routing and antennas, but missed setup by 7.75 ns at
the slow corner (ss_100C_1v60 with the 5 % derate). Every failing endpoint is on div_clk, which the
SDC times at 1.15 GHz / 13 (11.3 ns). The longest paths are the modulator's three chained 20-bit
accumulators into `mash111.ratio_q`, and the integral path from `late` and `gear_high` through the
accumulator's sum, its saturation and the sigma-delta carry into `integ.code_q`. Yosys had mapped
every adder to a ripple chain of full-adder cells, about 0.8 ns a bit at that corner.

Fix in the flow: `SWAP_ARITH_OPERATORS` makes synthesis keep prefix-adder forms of each wide adder
for the repair to choose from. The flow refuses it unless `OPENROAD_HIERARCHICAL` is set too, and
synthesis then takes about 5 minutes instead of half a minute. The miss fell to 2.82 ns.

That is not mended. What remains is the depth of the RTL: two carry chains in series in `integ` and
three in `mash111`, each within one div_clk cycle. The muxes that show the preset and n_int until
the first update also sit between the registers and the `dac_code` and `ratio` pins. Those pins
settle 3.8 ns after the div edge at the port (1.5 ns of it is the clock tree), against the 3 ns of
the block interface. The paths have to be split in the RTL, for example by a pipelined modulator
and a sigma-delta carry taken from the registered accumulator. Both change the loop's timing and
the model's bit-exact copy of the two modules, so they are left to the logic.

A third configuration, synthesis with `SYNTH_ARGS = -noabc` in place of the prefix-adder forms and
without hierarchical synthesis, took 37 s to synthesise and read −3.26 ns after clock-tree
synthesis, against −3.00 ns for the prefix adders at the same step. That run was stopped during
global routing, whose timing repair went round the same div_clk endpoints.
