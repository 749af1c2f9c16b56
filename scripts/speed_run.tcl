# Whole-channel cost, one slice before and after

source [file join [file dirname [info script]] channel.tcl]

# Usage: tclsh scripts/speed_run.tcl BEFORE_REVISION BEFORE_METHOD BEFORE_MAX_STEP
# The working tree runs with the channel's own method and largest step.
lassign $argv revision before_method before_step
if {$before_step eq ""} {
    puts stderr "usage: tclsh scripts/speed_run.tcl BEFORE_REVISION BEFORE_METHOD BEFORE_MAX_STEP"
    exit 2
}
set after_method $channel::method
set after_step $channel::max_step
set top $channel::root
set folder [file join $top build speed]
file delete -force $folder
file mkdir $folder

# Build the earlier revision in a tree of its own
set tree [file join $folder before_tree]
file mkdir $tree
channel::say "building $revision in $tree"
exec sh -c "cd \"$top\" && git archive $revision | tar -x -C \"$tree\"" >@stdout 2>@stderr
exec make -C $tree netlist rtl >@stdout 2>@stderr

# Convert the same five inputs in fast mode from conversion 12 with either tree
set inputs {0.1 0.3 0.5 0.7 0.9}
set release 20e-9
lassign [channel::staircase $inputs 12 $release] steps samples
set commands {}
foreach side {before after} root [list $tree $top] method [list $before_method $after_method] \
        step [list $before_step $after_step] {
    set run [file join $folder $side]
    file mkdir $run
    channel::header [file join $run header.spice] tt 1.2 27
    set channel::root $root
    channel::leaves [file join $run cells.spice]
    set options [dict create header [file join $run header.spice] netlist [file join $run cells.spice] \
        control cosim stop [expr {[lindex $samples end] + 1e-9}] vin [list 0.9 $steps] \
        rst_n [list 0 [list [list $release 1]]] en {1 {}} mode {0 {}} samples $samples saves "" \
        method $method max_step $step probes {}]
    set text [channel::deck "spotvolt cost slice, $side, method $method, largest step $step" $options]
    set handle [open [file join $run slice.sp] w]
    puts $handle $text
    close $handle
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    file link -symbolic [file join $run spotvolt_cosim.vvp] [file join $root build rtl spotvolt_cosim.vvp]
    lappend commands "(cd \"$run\" && PDK=ihp-sg13g2 ngspice -b slice.sp > slice.log 2>&1)"
}
set channel::root $top

# Run both at once, so that they share the same load
channel::say "running both slices at once"
exec sh -c "[join $commands { & }] & wait" >@stdout 2>@stderr

# Compare cost and codes
set results {}
foreach side {before after} {
    set text [measure::slurp [file join $folder $side slice.log]]
    foreach {name pattern} {seconds {Transient analysis time = (\S+)} points {Transient timepoints = (\S+)} \
            iterations {Transient iterations = (\S+)}} {
        if {![regexp $pattern $text -> value]} {
            error "no '$name' in the $side log"
        }
        dict set results $side $name $value
    }
    dict set results $side words [channel::words $text $samples 1.2]
}
set length [expr {1e9 * ([lindex $samples end] + 1e-9)}]
puts [format "%-7s %10s %10s %10s %12s" side analysis_s points iterations s_per_ns]
foreach side {before after} {
    dict with results $side {
        puts [format "%-7s %10.1f %10d %10d %12.4f" $side $seconds $points $iterations [expr {$seconds / $length}]]
    }
}
puts "input_V  before  after"
set worst 0
foreach input $inputs a [dict get $results before words] b [dict get $results after words] {
    set difference [expr {abs([lindex $a 1] - [lindex $b 1])}]
    set worst [expr {max($worst, $difference)}]
    puts [format "%7.3f  %6d  %5d" $input [lindex $a 1] [lindex $b 1]]
}
puts "largest code difference: $worst"
