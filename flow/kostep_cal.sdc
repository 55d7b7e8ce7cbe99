current_design kostep_cal
source /opt/signoff/sdc.tcl

proc registers {patterns} {
  set cells [get_cells -quiet $patterns]
  if {![llength $cells]} { error "no register matches $patterns" }
  return $cells
}

# clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# 3.3 ns is 7% faster than the ring's fastest divided clock (6.80 GHz / 24 at ff_hot, code 31), to leave
# room for the fine current above mid-range and for the rail
create_clock -name clk_div -period 3.3 [get_ports clk_div]

# uncertainty and derate
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk_ref]
set_output_delay {*}$outside -max 2.0 [get_ports {code[*] done error}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] done error}]

# rst_n and start have no stated phase to clk_ref: a zero input delay only makes them start points for the
# bounds below
set_input_delay -clock clk_ref 0.0 [get_ports {rst_n start}]

# rst_n is released at any phase of either clock and reaches only the two reset synchronisers, whose second
# flop keeps its domain in reset while the first resolves: the delay is bounded, removal is not checked
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n] \
  -to [registers {ref_reset_sync[*]* div_reset_sync[*]*}]
set_false_path -hold -from [get_ports rst_n]

# start comes from the host with no stated phase to clk_ref and is synchronised: bounded, no hold check
set_max_delay 2.0 -ignore_clock_latency -from [get_ports start] -to [registers {start_sync[0]*}]
set_false_path -hold -from [get_ports start]

# each synchroniser's first flop samples a level from the other clock at any phase, so hold means nothing
# there; its delay is bounded to well inside a clk_div period so that the handshake's latency holds
set_max_delay 2.0 -ignore_clock_latency -from [registers window_open*] -to [registers {window_sync[0]*}]
set_false_path -hold -from [registers window_open*] -to [registers {window_sync[0]*}]
set_max_delay 2.0 -ignore_clock_latency -from [registers {activity_divider[3]*}] -to [registers {activity_sync[0]*}]
set_false_path -hold -from [registers {activity_divider[3]*}] -to [registers {activity_sync[0]*}]
set_max_delay 2.0 -ignore_clock_latency -from [registers window_last*] -to [registers {close_sync[0]*}]
set_false_path -hold -from [registers window_last*] -to [registers {close_sync[0]*}]

# the clk_div count is read in the clk_ref domain only after the close has come back through close_sync, two
# clk_ref cycles or more after its last change: bounded at one clk_ref period, no hold check.
# synthesis names the counter's flops after edge_count or after its alias count, so both are matched
set counter [registers {edge_count[*]* count[*]*}]
set_max_delay 10.0 -ignore_clock_latency -from $counter -to [get_clocks clk_ref]
set_false_path -hold -from $counter -to [get_clocks clk_ref]
