# kb_trim constraints, 50 MHz logic clock at VDDD
current_design kb_trim

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
# The trim pins and rst_n come from outside the macro, and the codes go to the level shifters, so
# each side gets 40% of the period.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
