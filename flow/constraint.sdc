# ============================================================================
# constraint.sdc         maira_ctrl clock, ports and derates
# ============================================================================

current_design maira_ctrl

# Clock
# 20 ns covers every control clock from 10 MHz to 50 MHz with one setup
# check, since the register only follows gain writes and has no use for more.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# Ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  [expr {0.3 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.3 * $clk_period}] -clock clk $outputs
