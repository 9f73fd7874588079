# ==============================================================================
# constraint.sdc    sequencer clocks, port budgets and crossings
# ==============================================================================

current_design ricq_logic

set clk_period 10.0
set fb_period  5.0
set derate     0.05

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# fb is the feedback divider's output at the reference rate, counted on both edges
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set outside         [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $register_inputs
set_input_delay  {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous inputs and crossings
# ------------------------------------------------------------------------------

# rst_n and comp_dec enter two-flop synchronisers, so they keep only a bound
# on their delay to the first stage and no hold check.
set asynchronous_inputs [get_ports {rst_n comp_dec}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The snapshots hold still for a whole handshake before clk reads them, and
# request and the synchronised reset enter fb's synchronisers and clears. Each
# crossing is bounded by the period of the clock that captures it.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks clk]
set_max_delay $fb_period  -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
