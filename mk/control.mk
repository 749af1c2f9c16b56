# Conversion control: d_cosim model, gate-level netlist and RTL test

CONTROL_RTL := rtl/spotvolt_ctrl.sv rtl/spotvolt_ripple.sv

.PHONY: rtl synth test-rtl

rtl: build/rtl/spotvolt_cosim.vvp

synth: build/synth/spotvolt_ctrl.spice

# Compile the control for d_cosim
build/rtl/spotvolt_cosim.vvp: rtl/spotvolt_cosim.sv $(CONTROL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s spotvolt_cosim -o $@ $^

# Synthesise onto the kit's cells
build/synth/spotvolt_ctrl.v: scripts/synth.tcl $(CONTROL_RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/synth/spotvolt_ctrl.spice: build/synth/spotvolt_ctrl.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl $< $@

# Run the control testbench
build/rtl/spotvolt_ctrl_tb.vvp: tests/rtl/spotvolt_ctrl_tb.sv $(CONTROL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s spotvolt_ctrl_tb -o $@ $^

test-rtl: build/rtl/spotvolt_ctrl_tb.vvp
	vvp -n $< | tee build/rtl/spotvolt_ctrl_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/spotvolt_ctrl_tb.log
