# ==============================================================================
# config.mk
# OpenROAD flow settings of the scan sequencer
# ==============================================================================

POISE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = scan_sequencer
export DESIGN_NICKNAME = scan_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(POISE_ROOT)/rtl/scan_sequencer.sv
export SDC_FILE        = $(POISE_ROOT)/flow/constraint.sdc
export IO_CONSTRAINTS  = $(POISE_ROOT)/flow/pins.tcl

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The slow corner sits below the 1.62 V supply and above 85 C, the fast
# one near 1.98 V and cold, so both bracket the macro's range.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# The port buffers are the cell that the analog benches put behind SEL
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
