# Synthesis target of the flow

The stock flow finds ABC's delay target by reading the first `-period` in the SDC with sed. Ours
gives the periods as Tcl variables, so the flow wrote an empty `clock_period.txt` and ABC ran
without a target, with no warning. Fix: `config.mk` sets `ABC_CLOCK_PERIOD_IN_PS` to the div_clk
period. The target did not move the slack after the floorplan, which read −3.12 ns both with no
target and with 5,000 ps.
