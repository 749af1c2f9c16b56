# spotvolt build

CELLS := input_switch vtc_core bias detector tdc_ring
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Two jobs more than cores: transfer's seven jobs take the first slots for about 20 minutes,
# and the extra slots clear the short block benches, so that start-up, the longest job
# after them, starts beside transfer instead of after it
JOBS ?= $(shell expr $$(nproc) + 2)
export PDK ?= ihp-sg13g2

.PHONY: all netlist demo capture-run speed-run test test-measure signoff clean

all: netlist rtl synth demo

# Leaf netlists from the schematics
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist_cell.tcl
	@mkdir -p $(@D)
	tclsh scripts/netlist_cell.tcl $< $@

# Short staircase at the typical corner
demo: netlist rtl
	tclsh scripts/demo.tcl

# Capture timing on the flow's routed control, outside CI
capture-run: netlist rtl build/flow/spotvolt_ctrl.spice
	tclsh scripts/capture_run.tcl

# Cost of one whole-channel slice against an earlier revision, outside CI
SPEED_BEFORE ?= 15e38b3
speed-run: netlist rtl
	tclsh scripts/speed_run.tcl $(SPEED_BEFORE) gear 50p

# Tests, then the sign-off of every configuration
test: netlist rtl synth flow test-measure test-rtl signoff

test-measure:
	tclsh tests/test_measure.tcl
	tclsh tests/test_merge.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_probe.tcl
	tclsh tests/test_flow.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_netlist.tcl
	python3 tests/test_plots.py

# The drawn blocks' own configurations run beside the channel's, whose benches
# keep every core busy, and print their logs after it
BLOCK_CONFIGS := $(filter-out signoff/spotvolt.toml,$(CONFIGS))

signoff: netlist rtl synth flow
	@mkdir -p build/signoff-logs
	@for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, beside the channel (build/signoff-logs/$$name.log)"; \
	    ( signoff run $$config -j 2 >build/signoff-logs/$$name.log 2>&1; echo $$? >build/signoff-logs/$$name.status ) & \
	done; \
	echo "signoff run signoff/spotvolt.toml"; \
	signoff run signoff/spotvolt.toml -j $(JOBS); status=$$?; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/signoff-logs/$$name.log; \
	    [ "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# Block fragments
include mk/control.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/logic.mk
include mk/plots.mk

clean:
	rm -rf build
