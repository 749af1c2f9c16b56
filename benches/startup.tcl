# Whole-channel start-up after enable and mode changes

source [file join [file dirname [info script]] .. scripts channel.tcl]

set corner [channel::corner startup]
dict with corner {}

# The longest ramp is the most sensitive to an unsettled sink
set input 0.1
set release 20e-9
# EN rises between clock edges, about eight cycles after the control starts
set enable 103.1e-9
# Each segment must hold a first valid code at the row's 2 us and the three
# conversions that confirm it (0.6 us precise, 0.15 us fast), with four clock
# cycles to spare, because every simulated nanosecond counts in CI
set segment [dict create 0 2.175e-6 1 2.625e-6]

# Deck of one start-up sequence, which writes its words on the clock grid
proc sequence {name mode changes stop} {
    global input release enable header netlist
    set options [dict create header $header netlist $netlist control cosim \
        stop $stop vin [list $input {}] rst_n [list 0 [list [list $release 1]]] \
        en [list 0 [list [list $enable 1]]] mode [list $mode $changes] samples {} saves "" probes {} \
        grid 1 wordfile ${name}_words.txt]
    return [list $name [channel::deck "spotvolt start-up, $name" $options]]
}

# Time to the first valid code after an event, in us
proc settle {words event finish mode} {
    set inside [lmap word $words {expr {[lindex $word 0] < $finish ? $word : [continue]}}]
    set hold [expr {3 * [channel::conversion $mode]}]
    return [expr {1e6 * [measure::first_valid $inside $event 2 $hold]}]
}

if {[catch {
    # EN from power-down in each mode, then MODE to the other one, both
    # sequences at once
    set jobs {}
    foreach mode {0 1} name {fast_enable precise_enable} {
        set change($mode) [expr {$enable + [dict get $segment $mode]}]
        set finish($mode) [expr {$change($mode) + [dict get $segment [expr {1 - $mode}]]}]
        lappend jobs {*}[sequence $name $mode [list [list $change($mode) [expr {1 - $mode}]]] $finish($mode)]
    }
    channel::simulate_together $folder $jobs

    set words [channel::grid_words [file join $folder fast_enable_words.txt] $logic]
    set enable_fast [settle $words $enable $change(0) 0]
    set mode_precise [settle $words $change(0) $finish(0) 1]
    set words [channel::grid_words [file join $folder precise_enable_words.txt] $logic]
    set enable_precise [settle $words $enable $change(1) 1]
    set mode_fast [settle $words $change(1) $finish(1) 0]
} message]} {
    puts stderr "startup: $message"
    exit 1
}

channel::say [format "enable: fast %.3f us, precise %.3f us; mode: to precise %.3f us, to fast %.3f us" \
    $enable_fast $enable_precise $mode_precise $mode_fast]
puts [format "enable_us = %.4f" [expr {max($enable_fast, $enable_precise)}]]
puts [format "mode_us = %.4f" [expr {max($mode_precise, $mode_fast)}]]
puts [format "enable_fast_us = %.4f" $enable_fast]
puts [format "enable_precise_us = %.4f" $enable_precise]
puts [format "mode_to_precise_us = %.4f" $mode_precise]
puts [format "mode_to_fast_us = %.4f" $mode_fast]
