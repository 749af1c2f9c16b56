# Short staircase at the typical corner

source [file join [file dirname [info script]] channel.tcl]

set folder [file join $channel::root build demo]
file mkdir $folder
channel::header [file join $folder header.spice] tt 1.2 27
channel::leaves [file join $folder cells.spice]

# Five inputs in fast mode after the blanking
set inputs {0.1 0.3 0.5 0.7 0.9}
set release 20e-9
lassign [channel::staircase $inputs 24 $release] steps samples
set options [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
    control cosim stop [expr {[lindex $samples end] + 1e-9}] vin [list 0.1 $steps] \
    rst_n [list 0 [list [list $release 1]]] en {1 {}} mode {0 {}} samples $samples saves "" probes {}]
set text [channel::simulate $folder staircase [channel::deck "spotvolt staircase, fast mode, tt" $options]]

# Print the codes
puts "input_V  code  valid  ovr"
foreach input $inputs word [channel::words $text $samples 1.2] {
    lassign $word time code valid over
    puts [format "%7.3f  %4d  %5d  %3d" $input $code $valid $over]
}
