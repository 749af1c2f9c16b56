# Whole-channel integration error, one slice at several settings

source [file join [file dirname [info script]] channel.tcl]

# Usage: tclsh scripts/accuracy_run.tcl CORNER MODE NAME=OPTIONS ...
# Each setting runs the same five-input slice in its own folder, all at once.
# OPTIONS are .option settings with commas for spaces, for example
# r4=reltol=1e-4 or c16=chgtol=1e-16,reltol=1e-3; an empty one is the channel's own.
# A method=NAME among them replaces the channel's trapezoidal rule. Each run also
# writes TIN at every time point, to tell the points of the running ring from the rest.
set settings [lassign $argv corner mode]
if {[llength $settings] == 0 || $mode ni {fast precise}} {
    puts stderr "usage: tclsh scripts/accuracy_run.tcl tt|ss|ff fast|precise NAME=OPTIONS ..."
    exit 2
}
set corners {tt {tt 1.2 27} ss {ss 1.08 -20} ff {ff 1.32 105}}
if {![dict exists $corners $corner]} {
    puts stderr "accuracy_run: no corner called '$corner'"
    exit 2
}
lassign [dict get $corners $corner] process supply temperature
set top $channel::root
set folder [file join $top build accuracy ${corner}_$mode]
file delete -force $folder
file mkdir $folder

# Extracted drawn blocks, schematics of the rest, as the channel's rows simulate them
set cells [file join $folder cells.spice]
set text ""
foreach {cell kind} {input_switch xschem vtc_core merged bias merged detector merged tdc_ring xschem} {
    set path [file join $top build $kind $cell.spice]
    if {![file readable $path]} {
        error "missing $path: run make netlist layout merged first"
    }
    append text [measure::slurp $path] \n
}
set handle [open $cells w]
puts $handle $text
close $handle
channel::header [file join $folder header.spice] $process $supply $temperature gear

# Five inputs from conversion 8, read as transfer reads them
set inputs {0.1 0.3 0.5 0.7 0.9}
set precise [expr {$mode eq "precise"}]
set period $channel::period
set length [channel::conversion $precise]
set release 20e-9
set start [channel::first_start $release]
set first [expr {$precise ? 8 : 24}]
set steps {}
set samples {}
set probes {}
set index 0
set half [expr {$supply / 2}]
foreach input $inputs {
    set begin [expr {$start + ($first + $index) * $length}]
    lappend steps [list [expr {$begin - $length + 5 * $period}] $input]
    lappend samples [expr {$begin + ($precise ? 20 : 8) * $period + $length}]

    # TIN high time of each conversion, which separates the ramp's error from the ring's
    set at [format %.6g $begin]
    lappend probes "meas tran tin$index trig v(xdut.tin) val=$half rise=1 td=$at targ v(xdut.tin) val=$half fall=1 td=$at"
    incr index
}

# One deck a setting
set jobs {}
foreach setting $settings {
    if {![regexp {^(\w+)=(.*)$} $setting -> name options]} {
        error "setting '$setting' is not NAME=OPTIONS"
    }
    set options [string map {, " "} $options]
    set method $channel::method
    if {[regexp {(?:^|\s)method=(\w+)} $options -> method]} {
        regsub {(?:^|\s)method=\w+} $options {} options
    }
    set deck [dict create header [file join $folder header.spice] netlist $cells control cosim \
        stop [expr {[lindex $samples end] + 1e-9}] vin [list 0.9 $steps] \
        rst_n [list 0 [list [list $release 1]]] en {1 {}} mode [list $precise {}] samples $samples \
        saves "v(xdut.tin)" probes [concat $probes [list "wrdata ${name}_tin.txt v(xdut.tin)"]] \
        spice_options [string trim $options] method $method]
    lappend jobs $name [channel::deck "spotvolt accuracy slice, $corner, $mode mode, $name: $options" $deck]
}
set logs [channel::simulate_together $folder $jobs]

# Codes and cost of every setting
# Written time points while TIN is high, the total TIN high time and the points per ns of it
proc profile {path half} {
    set high 0
    set low 0
    set width 0.0
    set previous ""
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        lassign [regexp -all -inline {\S+} $line] time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "$path: unreadable line '$line'"
        }
        if {$value > $half} {
            incr high
            if {$previous ne ""} {
                set width [expr {$width + $time - $previous}]
            }
        } else {
            incr low
        }
        set previous $time
    }
    close $handle
    if {$high + $low == 0} {
        error "$path holds no time points"
    }
    return [list $high $low [expr {$width * 1e9}]]
}

puts [format "%-8s %s  %9s %6s %9s %10s %10s" setting [join [lmap input $inputs {format %6.3f $input}] " "] analysis_s cpu_s points tin_high_ns points_per_ns]
set ramps {}
foreach {name deck} $jobs {
    set log [dict get $logs $name]
    set codes [lmap word [channel::words $log $samples $supply] {lindex $word 1}]
    foreach label {seconds points} pattern {{Transient analysis time = (\S+)} {Transient timepoints = (\S+)}} {
        if {![regexp $pattern $log -> $label]} {
            error "$name: no $label in the log"
        }
    }
    set cpu [channel::cpu_seconds $folder $name]
    lassign [profile [file join $folder ${name}_tin.txt] $half] high low width
    puts [format "%-8s %s  %9.1f %6s %9d %10.1f %10.1f" $name [join [lmap code $codes {format %6d $code}] " "] \
        $seconds $cpu $points $width [expr {$high / $width}]]
    set times {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        if {![regexp -line "^tin$index\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "$name: no TIN high time of input $index"
        }
        lappend times [format %10.4f [expr {$value * 1e9}]]
    }
    lappend ramps [format "%-8s %s" $name [join $times " "]]
}
puts "TIN high time, ns"
puts [join $ramps \n]
