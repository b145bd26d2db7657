"""The logic bench: purtick_logic under cocotb and Verilator, closed around the loop model."""
