# ==============================================================================
# constraint.sdc  Timing of cal_sar in the stock flow
# ==============================================================================
current_design cal_sar

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clock_period   500.0
set port_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]

# The hooks read this file again on the built tree, where create_clock would
# leave the clock ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set data_inputs [all_inputs -no_clocks]
set port_delay  [expr {$clock_period * $port_fraction}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load         0.02 [all_outputs]

set_input_delay  $port_delay -clock clk $data_inputs
set_output_delay $port_delay -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
