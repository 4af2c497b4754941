current_design lofilter_ctrl

# 800 ns is the fastest clock at which the 64 start cycles still span the 50 us start-up,
# so it covers the nominal 1 MHz with margin
set period 800
create_clock -name clk -period $period [get_ports clk]

# ports
# 40% of the period outside on each side leaves the en to ready path 20% inside
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.4 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
