current_design seqgen

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# write port
# The control block launches rst_n and the write port from its own registers on clk.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $inputs
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $inputs

# commutator drive
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
