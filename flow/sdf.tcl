# Routed netlist delays at one library corner

set flow $::env(SPOTVOLT_FLOW)
set corner $::env(SPOTVOLT_CORNER)
set libraries [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
array set liberty {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}

# Load one corner alone
read_liberty [file join $libraries $liberty($corner)]
read_verilog $flow/spotvolt_ctrl.v
link_design spotvolt_ctrl
read_spef $flow/spotvolt_ctrl.spef

# Read the committed constraints as after the clock tree
set ::clock_tree_built 1
read_sdc flow/constraint.sdc

# Write the delays
report_worst_slack -max
report_worst_slack -min
write_sdf -no_timestamp -divider . $flow/spotvolt_ctrl_$corner.sdf
puts "wrote $flow/spotvolt_ctrl_$corner.sdf"
