current_design sequencer

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]

# pins and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets
# inputs may arrive as late as the falling edge, where the testbenches drive them.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min [expr {0.1 * $clk_period}] $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]

# No register samples an output on clk: the outputs drive the array's gates, and the logic moves
# them a whole cycle apart. Their hold budget therefore counts from the clock pin, not from the
# mean arrival, so that registers clocked before the mean need no hold cells.
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
