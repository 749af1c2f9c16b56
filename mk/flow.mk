# Conversion control: the kit's stock OpenROAD flow

FLOW_DIR := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/ihp-sg13g2/spotvolt_ctrl/base
FLOW_INPUTS := $(CONTROL_RTL) flow/config.mk flow/constraint.sdc flow/tracks.tcl \
    flow/fastroute.tcl flow/post_cts.tcl flow/sdf.tcl mk/flow.mk
FLOW_PRODUCTS := $(addprefix $(FLOW_DIR)/spotvolt_ctrl,.v .odb .gds .sdc .spef _slow.sdf _fast.sdf)
FLOW_CORES ?= 2

# Run ORFS from the run folder, where its tools leave their scratch files, with
# the project's settings and a HOME of its own
FLOW_MAKE := cd $(FLOW_DIR) && env HOME=$(abspath $(FLOW_DIR)/home) \
    SPOTVOLT_ROOT=$(CURDIR) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_DIR)) \
    NUM_CORES=$(FLOW_CORES)

.PHONY: flow

flow: $(FLOW_PRODUCTS)

# Place and route from scratch, then give the products stable names
$(FLOW_PRODUCTS) &: $(FLOW_INPUTS)
	rm -rf $(FLOW_DIR)
	mkdir -p $(FLOW_DIR)/home
	@echo "flow: ORFS synthesis to final report on $(FLOW_CORES) threads"
	$(FLOW_MAKE) finish
	cp $(FLOW_RESULTS)/6_final.v $(FLOW_DIR)/spotvolt_ctrl.v
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_DIR)/spotvolt_ctrl.odb
	cp $(FLOW_RESULTS)/6_final.gds $(FLOW_DIR)/spotvolt_ctrl.gds
	cp $(FLOW_RESULTS)/6_final.sdc $(FLOW_DIR)/spotvolt_ctrl.sdc
	cp $(FLOW_RESULTS)/6_final.spef $(FLOW_DIR)/spotvolt_ctrl.spef
	@echo "flow: delays of the routed netlist at the slow and fast libraries"
	for corner in slow fast; do \
	    SPOTVOLT_CORNER=$$corner SPOTVOLT_FLOW=$(FLOW_DIR) \
	        sta -no_init -exit flow/sdf.tcl >$(FLOW_DIR)/sdf_$$corner.log 2>&1 || \
	        { tail -20 $(FLOW_DIR)/sdf_$$corner.log; exit 1; }; \
	done
	@echo "flow: done, products in $(FLOW_DIR)"

# The routed netlist on the kit's transistor-level cells, for make capture-run
$(FLOW_DIR)/spotvolt_ctrl.spice: $(FLOW_DIR)/spotvolt_ctrl.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $@
