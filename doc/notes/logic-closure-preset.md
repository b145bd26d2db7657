# Closure kept the trim's last DAC code

In the first run of `tb_purtick_logic` the loop closed at code 256 instead of the trimmed preset of 512.
The sequencer sent `closed` and the new preset to the div_clk domain in one handshake transfer, and
`integ` loads its preset only at an update where the loop is open. The first update that saw the new
preset was already closed, so the accumulator carried on from the trim's code. The trim also sent
its low code back to the DAC while it divided, which moved the ring for no reason.

Fix: the sequencer sends the preset with the loop still open, waits for that transfer to be applied,
and only then sends `closed` (pfd_en rises with it). The trim keeps its second code until the next
calibration starts.
