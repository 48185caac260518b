# ==============================================================================
# logic.mk
# Sequencer co-simulation library and testbench rules
# ==============================================================================

SEQUENCER_SOURCES := rtl/scan_sequencer.sv rtl/scan_sequencer_cosim.sv
COSIM_DIR         := build/cosim
SEQUENCER_DIR     := build/sequencer

.PHONY: cosim sequencer-bench reset-test flow

# ------------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------------

cosim: $(COSIM_DIR)/scan_sequencer_cosim.so

# vlnggen names its output after a .v source and falls back to ".so" for .sv
# sources, so the library is renamed after the build.
$(COSIM_DIR)/scan_sequencer_cosim.so: $(SEQUENCER_SOURCES)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module scan_sequencer_cosim \
		$(abspath $(SEQUENCER_SOURCES))
	mv $(COSIM_DIR)/.so $@

# ------------------------------------------------------------------------------
# Self-checking testbench
# ------------------------------------------------------------------------------

sequencer-bench:
	@mkdir -p $(SEQUENCER_DIR)
	@iverilog -g2012 -o $(SEQUENCER_DIR)/scan_sequencer_tb.vvp \
		rtl/scan_sequencer.sv tb/scan_sequencer_tb.sv
	@vvp -n $(SEQUENCER_DIR)/scan_sequencer_tb.vvp

# ------------------------------------------------------------------------------
# Reset test on RTL and gates
# ------------------------------------------------------------------------------

RESET_DIR   := build/reset
HD_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_SYNTH  := read_verilog -sv rtl/scan_sequencer.sv; \
               synth -flatten -top scan_sequencer; \
               dfflibmap -liberty $(HD_LIBERTY); \
               abc -liberty $(HD_LIBERTY); \
               hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
               opt_clean; \
               rename scan_sequencer scan_sequencer_gates; \
               write_verilog -noattr $(RESET_DIR)/scan_sequencer_gates.v

# The gates are synthesised from rtl/ on every run, so a patched copy
# reaches them.
reset-test:
	@mkdir -p $(RESET_DIR)
	@rm -f $(RESET_DIR)/scan_sequencer_gates.v
	@yosys -q -l $(RESET_DIR)/synth.log -p "$(GATE_SYNTH)" > /dev/null
	@iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -o $(RESET_DIR)/scan_sequencer_reset_tb.vvp \
		$(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v \
		$(RESET_DIR)/scan_sequencer_gates.v rtl/scan_sequencer.sv tb/scan_sequencer_reset_tb.sv
	@vvp -n $(RESET_DIR)/scan_sequencer_reset_tb.vvp

# ------------------------------------------------------------------------------
# Routed sequencer
# ------------------------------------------------------------------------------

# The OpenROAD flow, KLayout DRC and timing at both corners, under build/flow
flow:
	@$(PYTHON) scripts/flow.py
