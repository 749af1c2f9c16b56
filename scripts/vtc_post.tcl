# Ramp linearity from the vtc bench

source [file join [file dirname [info script]] measure.tcl]

# Read the ramp of every input in range
set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
if {[catch {
    set text [measure::slurp $log]
    set xs {}
    set ys {}
    foreach row [measure::tagged $text vtc_point 2] {
        lassign $row input ramp
        if {$input >= 0.1 - 1e-6 && $input <= 0.9 + 1e-6} {
            lappend xs $input
            lappend ys $ramp
        }
    }
    if {[llength $xs] != 33} {
        error "[llength $xs] ramps in range in $log, not 33"
    }
    set inl [measure::linearity_pct $xs $ys]

    # Ramp memory: a 0.1 V ramp after five at 0.9 V against one after 0.1 V
    set memory [measure::tagged $text vtc_memory 2]
    if {[llength $memory] != 1} {
        error "[llength $memory] memory lines in $log, not 1"
    }
    lassign [lindex $memory 0] after_high after_low
    lassign [measure::fit_line $xs $ys] slope
    set memory_pct [expr {100.0 * abs($after_high - $after_low) / abs($slope * 0.8)}]

    # The 0.1 V ramp with the logic supply at 1.08 V against the first one
    set low_logic [measure::tagged $text vtc_low_logic 1]
    if {[llength $low_logic] != 1} {
        error "[llength $low_logic] vtc_low_logic lines in $log, not 1"
    }
    set first [lindex $ys [lsearch -real $xs 0.1]]
    set logic_shift_dcg_pct [expr {100.0 * abs([lindex $low_logic 0 0] - $first) / abs($slope * 0.8)}]

    # The same two conversions timed as the ring counts them, from TIN rise to TIN fall
    set first_tin [measure::tagged $text vtc_first_tin 1]
    set low_tin [measure::tagged $text vtc_low_logic_tin 1]
    if {[llength $first_tin] != 1 || [llength $low_tin] != 1} {
        error "[llength $first_tin] vtc_first_tin and [llength $low_tin] vtc_low_logic_tin lines in $log, not 1 each"
    }
    set logic_shift_pct [expr {100.0 * abs([lindex $low_tin 0 0] - [lindex $first_tin 0 0]) / abs($slope * 0.8)}]

    # Sink current from the start of the 0.1 V ramp to the trip, in each mode
    foreach mode {fast precise} {
        set rows [measure::tagged $text vtc_sink_$mode 3]
        if {[llength $rows] != 1} {
            error "[llength $rows] vtc_sink_$mode lines in $log, not 1"
        }
        lassign [lindex $rows 0] early trip detector
        set change_$mode [measure::change_pct $early $trip]
        set detector_$mode [expr {1e6 * $detector}]
    }
} message]} {
    puts stderr "vtc_post: $message"
    exit 1
}
puts [format "inl_pct = %.4f" $inl]
puts [format "memory_pct = %.4f" $memory_pct]
puts [format "sink_change_pct = %.4f" $change_fast]
puts [format "precise_sink_change_pct = %.4f" $change_precise]
puts [format "detector_input_ua = %.4f" $detector_fast]
puts [format "precise_detector_input_ua = %.4f" $detector_precise]
puts [format "logic_shift_pct = %.4f" $logic_shift_pct]
puts [format "logic_shift_dcg_pct = %.4f" $logic_shift_dcg_pct]
