# ============================================================================
# gigrx_seq.sdc    timing constraints of the test sequencer
# ============================================================================

create_clock -name clk -period 62.5 [get_ports clk]

set period   [get_property [get_clocks clk] period]
set io_share 0.2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# test, ready, rx and rst_n are asynchronous, so their input delay only
# bounds the wire to the first register. Every register but the synchronisers
# keeps its reset value until test and ready have passed their synchronisers,
# so a late release of rst_n can only delay a run by one clock. Its recovery
# and removal are timed all the same.
set_input_delay  [expr {$io_share * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$io_share * $period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load         0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
