# ==============================================================================
# constraint.sdc
# Scan sequencer clock, port delays and derate
# ==============================================================================

current_design scan_sequencer

set clock_period 100.0
set port_delay   [expr {0.2 * $clock_period}]
set output_load  0.05

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# RST_N and HOLD are asynchronous and pass through synchronisers, and are
# timed here as inputs of CLK so that their first stages get hold repair.
set_input_transition 0.1 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay  $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]
set_load         $output_load [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
