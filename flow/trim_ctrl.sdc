# CLOCKS
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]

# cmp_clk is clk gated by strobe_enable, forwarded to the comparator. A
# combinational generated clock on the port keeps its latency on the gate's
# own path instead of through the enable register.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# PORTS
# A fifth of the period is left outside on each side, for the comparator, the
# level shifters and the board's slow_trim strap.
set outside [expr {0.2 * $clk_period}]
set inputs [get_ports {cmp slow_trim}]
set outputs [get_ports {code[*] busy done}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk cmp slow_trim rst_n}]
set_load 0.01 [all_outputs]

set_input_delay -max $outside -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $outside -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# ASYNCHRONOUS RESET
# rst_n comes from reset_gen with no relation to clk. Its path is bounded to
# half a period and has no hold check.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATE
# The same 5% as the slack figures, so the flow repairs against it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
