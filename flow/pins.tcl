# ==============================================================================
# pins.tcl
# Scan sequencer pin sides
# ==============================================================================

# SEL leaves on the top edge, towards the steering slices
set_io_pin_constraint -pin_names {sel[*] frame} -region top:*
set_io_pin_constraint -pin_names {clk rst_n hold} -region bottom:*
