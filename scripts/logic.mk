# ==============================================================================
# logic.mk
# Sequencer co-simulation library and testbench rules
# ==============================================================================

SEQUENCER_SOURCES := rtl/scan_sequencer.sv rtl/scan_sequencer_cosim.sv
COSIM_DIR         := build/cosim
SEQUENCER_DIR     := build/sequencer

.PHONY: cosim sequencer-bench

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
