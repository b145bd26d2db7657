# Logic bench and logic met with two coupling faults

The bench was written against its own copy of the register map, and its first run on the real map
ended with 21 failures. Two faults explained all of them.

The map in `rtl/registers.py` gives a field as (low bit, width) and names k_I `k_i`. The bench read
(msb, lsb) and asked for `ki`, so every case that read a register stopped on a KeyError or on a
negative shift. The bench now reads (low bit, width) from the map itself and refuses any other form.

A case that stopped on an error left its harness running, so its clocks and its model kept driving
the logic under every later case. Those cases then saw two drivers on ref_clk and the APB, and
missed "loop closed" and "cal_error low" for no fault of the logic. Every case now stops all its
benches when it ends, whatever the way out.
