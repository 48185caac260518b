# ==============================================================================
# timing.tcl
# Routed sequencer slacks and output delays per corner
# ==============================================================================

# ------------------------------------------------------------------------------
# Design, corners and parasitics
# ------------------------------------------------------------------------------

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Each line holds a figure, a corner, for arrivals an output port, and a value
# in ns. Arrivals run from the CLK pin to the output pin, with the derate of
# the constraints.
set report [open $::env(REPORTS_DIR)/poise_timing.txt w]
foreach corner $::env(CORNERS) {
    puts $report "setup_slack_ns $corner [sta::worst_slack -scene $corner -max]"
    puts $report "hold_slack_ns  $corner [sta::worst_slack -scene $corner -min]"
    foreach path_delay {max min} {
        set paths [find_timing_paths -to [all_outputs] -scenes $corner -path_delay $path_delay \
                       -group_path_count 1000 -endpoint_path_count 1]
        foreach path $paths {
            set port    [get_full_name [$path pin]]
            set arrival [sta::time_sta_ui [$path data_arrival_time]]
            puts $report "arrival_${path_delay}_ns $corner $port $arrival"
        }
    }
}
close $report
