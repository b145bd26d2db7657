# A case's change to the model took effect one period late

A case waits for a falling edge of ref_clk and then changes what the model sees (an override, or an
ideal ring in place of the model). The clock task released the waiting case and went straight on to
step the model for the new period, so the case only ran once that period's edges were already
scheduled. The ideal ring then started one period behind the harness, and its reference edge came
20 ns early.

The clock task now releases the waiting cases first and yields once before it reads the logic's outputs
and steps the model, so whatever a case does at an edge applies to the period that starts there. We
also found that an error raised inside the clock task failed the whole cocotb test and with it every
case still to run. The task now records the error and wakes the waiting case, which fails alone.
