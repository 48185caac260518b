# ==============================================================================
# Makefile
# POISE build, tests and sign-off
# ==============================================================================

CELLS      := scan_core out_buffer bias
XSCHEMRC   := xschem/xschemrc
NETLIST_DIR := build/xschem
PYTHON     ?= python3
SIGNOFF    ?= signoff

NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: all netlists layout model test unit signoff demo records crossings mismatch clean

all: netlists cosim layout model

include scripts/logic.mk

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits non-zero after a good netlist too, so the file itself is
# checked. Its top cell's .subckt and .ends lines come out commented, and
# are restored here so that plain ngspice decks can include the file.
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) $(XSCHEMRC)
	mkdir -p $(NETLIST_DIR)/raw
	rm -f $(NETLIST_DIR)/raw/$*.spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(NETLIST_DIR)/raw $< > $(NETLIST_DIR)/raw/$*.log 2>&1 || true
	grep -q '^\*\*\.subckt $* ' $(NETLIST_DIR)/raw/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e '/^\.subckt /,/^[^*]/ s/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		$(NETLIST_DIR)/raw/$*.spice > $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

LAYOUT_DIR := build/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT_DIR)/scan_core.gds

# Magic exits 0 after a Tcl error too, so the GDS is removed first and
# must exist afterwards.
$(LAYOUT_DIR)/scan_core.gds: layout/scan_core.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_DIR)/scan_core.log 2>&1 < /dev/null
	test -s $@

doc/scan_core_layout.png: $(LAYOUT_DIR)/scan_core.gds scripts/render_layout.py
	$(PYTHON_EXE) scripts/render_layout.py $< $@

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

MODEL_DIR := build/model

model: $(MODEL_DIR)/poise.osdi

$(MODEL_DIR)/poise.osdi: model/poise.va
	mkdir -p $(MODEL_DIR)
	rm -f $@
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Longer sweeps, outside CI
# ------------------------------------------------------------------------------

SWEEP_JOBS ?= 2
CROSSINGS  := ff_cold_low,ss_hot_high,sf_low,fs_low,ff_low_hot,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot

crossings: all
	$(SIGNOFF) sim sweeps/crossings.toml loop logfit buffer startup --corner $(CROSSINGS) -j $(SWEEP_JOBS)

mismatch: all
	$(SIGNOFF) sim sweeps/mismatch.toml trim offset --corner tt,ss_cold,ff_hot --samples 30 -j $(SWEEP_JOBS)

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------

RECORD_RUNS := build/signoff/poise.sim.model/spec/model

records: all
	$(SIGNOFF) sim signoff/poise.toml model --corner tt,ss_hot -j $(SWEEP_JOBS)
	$(PYTHON) scripts/records.py build/records $(RECORD_RUNS)/tt $(RECORD_RUNS)/ss_hot

# ------------------------------------------------------------------------------
# Demonstration
# ------------------------------------------------------------------------------

DEMO_DIR := build/signoff/poise.sim.demo/spec/demo/tt

demo: all
	$(SIGNOFF) sim signoff/poise.toml demo --corner tt
	$(PYTHON) scripts/demo.py $(DEMO_DIR) build/demo_frame.png

clean:
	rm -rf build spec

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------

# Run folders left by signoff run or signoff sim, searched in order, the
# mismatch sweep first so that the trim curve shows its 30 samples
PLOT_RUNS ?= build/signoff/mismatch.sim.trim+offset build/signoff/poise

.PHONY: plots

plots:
	$(PYTHON) scripts/plots.py doc $(PLOT_RUNS)
