# ============================================================================
# constraint.sdc    Clock, ports and derates of the sequencer
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set inputs  [get_ports {comp pd}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 [get_ports comp]
set_input_delay  {*}$outside -min 0.1 [get_ports comp]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# pd presets the release synchroniser asynchronously, and its release is
# resampled by the second stage. Bound its delay and drop the removal check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
# 5% on cells and nets, early and late, so that the flow's repair and the
# final timing of flow/final_timing.tcl both see it
set_timing_derate -early 0.95
set_timing_derate -late  1.05
