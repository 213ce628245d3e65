# grove_seq constraints, for the flow and for the timing of the routed block
current_design grove_seq

# Clock
# The chopping clock runs at 200 kHz (5 us). We time the block at 100 ns, fifty
# times faster, so a change of clock source or a poor duty cycle stays far from
# a failure, while the 7-bit counter still needs no upsizing for speed.
# The platform reads ABC's target from the line 'set clk_period', so keep that
# name and a plain number there (with any other form ABC gets a period of 0).
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and ok clear the synchroniser at once and are released through it, so
# they have no clock. They keep a bound of half a period, and no hold check.
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from [get_ports {en ok}]
set_false_path -hold -from [get_ports {en ok}]

# fast and follow drive analog switches with no clock of their own. We ask
# them to settle within half a period of the edge.
set_output_delay [expr {$clk_period / 2}] -clock clk -max [all_outputs]
set_output_delay 0 -clock clk -min [all_outputs]
