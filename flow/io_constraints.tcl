# Pins of purtick_logic

# The divider, the detector and the DAC sit on one side of the logic, and every div_clk pin must
# settle within 3 ns of the div edge, tree included, so their pins share one edge and the div_clk
# tree is built beside its own pin.
set_io_pin_constraint -pin_names {div_clk late pfd_en dac_code[*] ratio[*]} -region right:*
