# Tests of the gate-level netlist converter

source [file join [file dirname [info script]] checks.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests]
file mkdir $folder
set converter [file join $root scripts verilog_to_spice.tcl]

# A netlist of the control's ports, each input buffered onto an output, with
# extra cells given as text
set inputs {clk rst_n en mode tin p0 p1 p2 p3 p4 r0 r3}
set outputs {pch_b sin sgnd dcg start stop ring_rst bias_en bias_mode valid ovr}
for {set bit 0} {$bit < 12} {incr bit} {
    lappend outputs "data\[$bit\]"
}
proc netlist {name extra} {
    global folder inputs outputs
    set lines [list "module spotvolt_ctrl ([join [concat $inputs [list data] [lrange $outputs 0 10]] {, }]);"]
    set index 0
    foreach output $outputs {
        set input [lindex $inputs [expr {$index % [llength $inputs]}]]
        lappend lines "  sg13g2_buf_1 b$index (.A($input), .X($output));"
        incr index
    }
    lappend lines {*}$extra "endmodule"
    set path [file join $folder $name.v]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Run the converter; return its exit status, its output and the written lines
proc convert {path} {
    global converter folder
    set out [file join $folder [file rootname [file tail $path]].spice]
    file delete $out
    set status [catch {exec tclsh $converter $path $out 2>@1} output]
    set lines {}
    if {[file exists $out]} {
        set handle [open $out]
        set lines [split [read $handle] \n]
        close $handle
    }
    return [list $status $output $lines]
}

puts "netlist: every port buffered, with a clock load whose output is left open"
lassign [convert [netlist clock_load {"  sg13g2_inv_1 clkload0 (.A(clk));"}]] status output lines
check "a dummy clock load converts" [expr {$status == 0}] $output
check "the open output is counted" [regexp {left 1 unconnected outputs open} $output] $output
set load [lsearch -inline -regexp $lines {^xclkload0 }]
check "the clock load gets an open output and keeps its input, in the kit's pin order (Y A)" \
    [regexp {^xclkload0 nc_1 clk vddd vssd sg13g2_inv_1$} $load] "got '$load'"
set buffer [lsearch -inline -regexp $lines {^xb0 }]
check "a buffer's output and input stand in the kit's pin order (X A)" \
    [regexp {^xb0 pch_b clk vddd vssd sg13g2_buf_1$} $buffer] "got '$buffer'"
check "a data bit is named as a port" [expr {[lsearch -regexp $lines {^xb11 data0 }] >= 0}]

puts "netlist: a cell whose input is missing"
lassign [convert [netlist input_missing {"  sg13g2_inv_1 floating (.Y(spare));"}]] status output
check "a missing input fails" [expr {$status != 0 && [regexp {pin A of sg13g2_inv_1 is missing} $output]}] $output

puts "netlist: a cell that the kit does not have"
lassign [convert [netlist unknown_cell {"  nokit_inv_1 stray (.A(clk), .Y(spare));"}]] status output
check "an unknown cell fails" [expr {$status != 0 && [regexp {not in the kit} $output]}] $output

puts "netlist: no module of the control"
set path [file join $folder no_module.v]
set handle [open $path w]
puts $handle "module other (a);\nendmodule"
close $handle
lassign [convert $path] status output
check "a file without the control fails" [expr {$status != 0 && [regexp {no module spotvolt_ctrl} $output]}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
