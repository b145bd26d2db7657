# Purtick logic: clocks, crossings, and the analog and APB ports

current_design purtick_logic

# clocks: the reference, and the ring at its fastest (1.15 GHz) divided by 13 and by 16
set ref_period 20.0
set div_period [expr {13.0 / 1.15}]
set tap_period [expr {16.0 / 1.15}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name tap_clk -period $tap_period [get_ports tap_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Crossings. Only single bits cross through two-flop synchronisers, and every word that crosses
# (the settings for div_clk, the lock detector's held run and code, the monitor's count) is loaded
# two or more destination cycles after it is launched, when its synchronised toggle or busy bit
# says so. div_clk and ref_clk are phase-locked, so a first flop can sample at every edge. We bound
# every crossing by one div_clk period, the shortest of the three, and drop its hold check. There
# is no path between div_clk and tap_clk.
foreach {from to} {ref_clk div_clk div_clk ref_clk ref_clk tap_clk tap_clk ref_clk} {
    set_max_delay $div_period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# The reset is asserted at once and released in each domain through its own reset_sync, so it
# is bounded like a crossing and has no removal check.
set_max_delay $div_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# APB from the system on chip, launched and captured on ref_clk
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -max 6.0 -clock ref_clk $apb_inputs
set_input_delay -min 0.5 -clock ref_clk $apb_inputs
set_output_delay -max 6.0 -clock ref_clk $apb_outputs
set_output_delay -min 0.0 -clock ref_clk $apb_outputs

# The detector's decision is valid 0.6 ns after the rising div edge, and we allow 0.4 ns for the
# wire between the blocks. It can't change sooner than 0.1 ns after the edge. Within a few ps of
# its threshold the detector settles up to 9 ns after the edge, and that case is not timed here.
set_input_delay -max 1.0 -clock div_clk [get_ports late]
set_input_delay -min 0.1 -clock div_clk [get_ports late]

# The ratio, DAC code and pump enable must reach the analog pins within 3 ns of the div edge, well
# before the divider loads its next ratio late in the cycle. pfd_en also comes from the sequencer on
# ref_clk, and the crossing's bound above leaves that path the same 3 ns from its ref_clk edge.
set div_outputs [get_ports {ratio[*] dac_code[*] pfd_en}]
set_output_delay -max [expr {$div_period - 3.0}] -clock div_clk $div_outputs
set_output_delay -min 0.0 -clock div_clk $div_outputs

# settings and status on ref_clk, settled within half a reference cycle
set ref_outputs [get_ports {band[*] cp_trim[*] bias_en ring_en outbuf_en lock cal_error monitor_flag}]
set_output_delay -max [expr {$ref_period / 2}] -clock ref_clk $ref_outputs
set_output_delay -min 0.0 -clock ref_clk $ref_outputs
