# Conversion control synthesis
#
# Usage: yosys -c scripts/synth.tcl (from the project root)

yosys -import

set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
set output build/synth/spotvolt_ctrl.v

# Keep to the cells that the kit's flow places
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 sg13g2_sdf*} {
    lappend dont_use -dont_use $cell
}

# Read the cells and the control
puts "reading the control"
read_liberty -lib $liberty
read_slang rtl/spotvolt_ctrl.sv rtl/spotvolt_ripple.sv --top spotvolt_ctrl
hierarchy -check -top spotvolt_ctrl

# Synthesise generic logic
# Every counter stage has its own clock, so no pass can fold the ripple
# counters into a synchronous adder.
puts "synthesising"
synth -top spotvolt_ctrl -flatten

# Map flip-flops, then logic
puts "mapping onto the standard cells"
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie constants and buffer ports that share a net
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

# Report and write
tee -o build/synth/spotvolt_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
puts "wrote $output"
