# Gate-level netlist to SPICE
#
# Usage: tclsh scripts/verilog_to_spice.tcl build/synth/spotvolt_ctrl.v build/synth/spotvolt_ctrl.spice
#
# A routed netlist holds the clock tree builder's dummy loads, whose output is
# left unconnected, so a missing output pin (X, Y, Q or Q_N) is left open and
# counted; any other missing pin fails.

lassign $argv verilog output
if {$verilog eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/verilog_to_spice.tcl NETLIST.v NETLIST.spice"
    exit 1
}
set top spotvolt_ctrl
set cell_spice [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set ports {clk rst_n en mode tin p0 p1 p2 p3 p4 r0 r3 pch_b sin sgnd dcg start stop ring_rst
    bias_en bias_mode valid ovr}
for {set bit 0} {$bit < 12} {incr bit} {
    lappend ports data$bit
}
set rails {VDD vddd VSS vssd}

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

# Read the pin order of every kit cell
set fh [open $cell_spice]
set text [regsub -all {\n\+} [read $fh] { }]
close $fh
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [string trim $pins]
    }
}
puts "read [array size pin_order] cells from the kit"

# Read the gate-level netlist without comments
set fh [open $verilog]
set text [read $fh]
close $fh
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
if {![regexp "module\\s+$top\\s*\\(" $text]} {
    fail "no module $top in $verilog"
}

# Name each net as a SPICE node
set used_nodes [concat $ports vddd vssd]
proc node_of {net} {
    global node_map used_nodes ports
    set net [string trim $net]
    if {$net eq ""} {
        return ""
    }
    if {[info exists node_map($net)]} {
        return $node_map($net)
    }
    switch -regexp -- $net {
        {^1'b0$} { return vssd }
        {^1'b1$} { return vddd }
        {^[0-9]+'} { fail "constant $net wider than one bit" }
    }
    set plain [string map {"\\" "" " " ""} $net]
    if {[regexp {^data\[([0-9]+)\]$} $plain -> bit]} {
        set node data$bit
    } elseif {[lsearch -exact $ports $plain] >= 0} {
        set node $plain
    } else {
        regsub -all {\[([0-9]+)\]} $plain {_\1} node
        regsub -all {[^A-Za-z0-9_]} $node {_} node
        set node [string tolower $node]
        if {![regexp {^[a-z]} $node]} {
            set node n$node
        }
        set base $node
        set suffix 1
        while {[lsearch -exact $used_nodes $node] >= 0} {
            set node ${base}_[incr suffix]
        }
        lappend used_nodes $node
    }
    set node_map($net) $node
    return $node
}

# Convert every cell instance
# Escaped names end at a space, so a connection is read up to its closing
# parenthesis rather than split on white space.
set instance_pattern {([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(((?:\s*\.[A-Za-z0-9_]+\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
set lines {}
set counts [dict create]
set unconnected 0
set open_outputs 0
set output_pins {X Y Q Q_N}
foreach {match cell instance connections} [regexp -all -inline $instance_pattern $text] {
    if {$cell eq "module"} {
        continue
    }
    if {![info exists pin_order($cell)]} {
        fail "cell $cell of instance $instance is not in the kit's netlist"
    }
    set pins [dict create]
    foreach {pair pin net} [regexp -all -inline {\.([A-Za-z0-9_]+)\s*\(([^()]*)\)} $connections] {
        dict set pins $pin $net
    }
    set name x[string tolower [regsub -all {[^A-Za-z0-9_]} [string map {"\\" ""} $instance] {_}]]
    set nodes {}
    foreach pin $pin_order($cell) {
        if {[dict exists $rails $pin]} {
            lappend nodes [dict get $rails $pin]
        } elseif {[dict exists $pins $pin]} {
            set node [node_of [dict get $pins $pin]]
            if {$node eq ""} {
                set node nc_[incr unconnected]
            }
            lappend nodes $node
        } elseif {$pin in $output_pins} {
            lappend nodes nc_[incr unconnected]
            incr open_outputs
        } else {
            fail "pin $pin of $cell is missing on instance $instance"
        }
    }
    lappend lines "$name [join $nodes] $cell"
    dict incr counts $cell
}
if {[llength $lines] == 0} {
    fail "no cell instances in $verilog"
}

# Check that every port reaches a cell
foreach port $ports {
    if {[lsearch -exact [array get node_map] $port] < 0} {
        fail "port $port is not connected to any cell"
    }
}

# Write the subcircuit
set fh [open $output w]
puts $fh "* $top gate-level netlist on the kit's standard cells"
set header ".subckt $top"
foreach node [concat $ports vddd vssd] {
    if {[string length "$header $node"] > 100} {
        puts $fh $header
        set header "+"
    }
    append header " $node"
}
puts $fh $header
foreach line $lines {
    puts $fh $line
}
puts $fh ".ends $top"
close $fh
dict for {cell count} $counts {
    puts [format "%5d %s" $count $cell]
}
puts "left $open_outputs unconnected outputs open"
puts "wrote $output with [llength $lines] cells"
