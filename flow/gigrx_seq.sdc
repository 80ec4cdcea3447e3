# ============================================================================
# gigrx_seq.sdc    timing constraints of the test sequencer
# ============================================================================

create_clock -name clk -period 62.5 [get_ports clk]

set period   [get_property [get_clocks clk] period]
set io_share 0.2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  [expr {$io_share * $period}] -clock clk [get_ports {test rx}]
set_output_delay [expr {$io_share * $period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load         0.010 [all_outputs]

# rst_n is released while test is low. Every register then holds its reset
# value but the rx synchroniser, which is unused until a run starts, so the
# release is not timed against clk.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
