# The output buffer ran from the ring's start

`purtick_analog` had one enable, `en_n`, for the bias, the ring and the output buffer, and the logic's
`outbuf_en` (lock, or CONTROL.output_force) reached no pin. Driven from `bias_en`, `en_n` started
`clk_out` with the ring, so the SoC saw the band search, the trim counts and the acquisition on its
clock, and the datasheet could only tell software to wait for STATUS.lock.

The analog top now has a pin of its own, `outbuf_en_n`, with a logic driver into the buffer's NAND
input, and the logic's `outbuf_en` drives it through an inverter like every other logic output. The
bias and the ring keep `en_n`. The whole-deck runs of the loop bench hold `outbuf_en_n` low from their
start, since they start at the lock point, so the power row still counts the buffer into its 200 fF.
`tests/test_analog_top.py` reads the netlist and checks that the buffer's enable comes from that pin
through exactly one driver and is shared with no other block.
