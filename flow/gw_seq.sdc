# ------------------------------------------------------------------------------
# gw_seq.sdc    timing constraints of the sequencer
# ------------------------------------------------------------------------------

current_design gw_seq

# ==============================================================================
# Clock and derate
# ==============================================================================

set clk_period 1000

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Inputs
# ==============================================================================
# rst_n comes from the rail detector of gw_pwr and is released through the
# sequencer's own reset synchroniser. ready, det and range come from analog
# blocks and enter two-flop synchronisers. None of them bears a fixed phase to
# clk, so their paths are false. Their drive and a notional arrival at the
# clock edge still load the input pins for the repair of slew and capacitance.

set async_inputs [get_ports {rst_n ready det range}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay  0 -clock clk $async_inputs
set_false_path   -from $async_inputs

# ==============================================================================
# Outputs
# ==============================================================================
# pwr, arm and wake drive the isolation gates of gw_pwr on the always-on rail.

set_load         0.01 [all_outputs]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
