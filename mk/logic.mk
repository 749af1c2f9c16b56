# Conversion control: testbench and reset test

.PHONY: logic logic-rtl

# Run the logic bench by hand, on the RTL and on the routed netlist
logic:
	SIGNOFF_DIR=build/logic tclsh benches/logic.tcl

# Run the testbench on the RTL alone, with every word printed
build/logic/rtl_words.vvp: tests/logic/spotvolt_logic_tb.sv $(CONTROL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s spotvolt_logic_tb -o $@ $^

logic-rtl: build/logic/rtl_words.vvp
	vvp -n $< +words | tee build/logic/rtl_words.log
	grep -Eq '^failures = 0$$' build/logic/rtl_words.log
