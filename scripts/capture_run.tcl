# Capture timing run on the synthesised control

source [file join [file dirname [info script]] channel.tcl]

# Input pairs whose ring counts lie either side of a carry into bit 4 and into bit 5
# at the typical corner
set inputs {0.82 0.85 0.145 0.175}
set folder [file join $channel::root build capture]
file mkdir $folder
channel::header [file join $folder header.spice] tt 1.2 27
channel::leaves [file join $folder cells.spice]

# Convert the inputs in fast mode from conversion 6, with either control.
# Both runs see the same bias, so their codes compare although VALID is still low.
set release 20e-9
lassign [channel::staircase $inputs 6 $release] steps samples
set results {}
foreach control {cosim gates} {
    set options [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
        control $control stop [expr {[lindex $samples end] + 1e-9}] vin [list 0.9 $steps] \
        rst_n [list 0 [list [list $release 1]]] en {1 {}} mode {0 {}} samples $samples saves "" probes {}]
    set text [channel::simulate $folder capture_$control [channel::deck "spotvolt capture timing, $control" $options]]
    dict set results $control [channel::words $text $samples 1.2]
}

# Print both codes of every input
puts "input_V  d_cosim  gates  difference"
foreach input $inputs cosim [dict get $results cosim] gates [dict get $results gates] {
    set a [lindex $cosim 1]
    set b [lindex $gates 1]
    puts [format "%7.4f  %7d  %5d  %10d" $input $a $b [expr {$b - $a}]]
}
