# Leaf schematic netlister
#
# Usage: tclsh scripts/netlist_cell.tcl xschem/CELL.sch build/xschem/CELL.spice

lassign $argv schematic output
set name [file rootname [file tail $schematic]]
set work [file join [file dirname $output] .$name]
file mkdir $work

# Make the folder that xschem needs in a new HOME
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

# Run xschem headless
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {[catch {exec xschem --rcfile $rcfile -n -s -q -x --tcl {set undo_type memory} \
        -o $work $schematic 2>@1} log]} {
    puts stderr "xschem failed on $schematic:\n$log"
    exit 1
}
set raw [file join $work $name.spice]
if {![file exists $raw] || [file size $raw] == 0} {
    puts stderr "xschem wrote no netlist for $schematic:\n$log"
    exit 1
}

# Restore the top cell's subcircuit lines, which xschem comments out
set fh [open $raw]
set lines [split [read $fh] \n]
close $fh
set kept {}
foreach line $lines {
    regsub {^\*\*\.subckt } $line {.subckt } line
    regsub {^\*\*\.ends} $line {.ends} line
    if {$line ne ".end"} {
        lappend kept $line
    }
}
if {[lsearch -regexp $kept "^\\.subckt $name "] < 0} {
    puts stderr "no .subckt $name in the netlist of $schematic"
    exit 1
}
set fh [open $output w]
puts -nonewline $fh [join $kept \n]
close $fh
file delete -force $work
puts "netlisted $name"
