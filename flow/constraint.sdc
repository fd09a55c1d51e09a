# Decimator timing, DCLK at 1.024 MHz
current_design sinc3_decimator

set clk_period 976.5625
create_clock -name dclk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks dclk]
}

# DOUT leaves its down-shifter a few ns after the falling DCLK edge, so it is launched by that
# edge with up to 30 ns of comparator and latch delay.
set_input_delay -clock dclk -clock_fall -max 30 [get_ports din]
set_input_delay -clock dclk -clock_fall -min 0 [get_ports din]

# rst_n is asserted asynchronously and released through the synchronising registers
set_false_path -from [get_ports rst_n]

set_output_delay -clock dclk [expr {0.2 * $clk_period}] [get_ports {word[*] valid}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]

# 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
