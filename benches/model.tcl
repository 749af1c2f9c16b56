# Real-number model: SNDR, offset and gain

source [file join [file dirname [info script]] .. scripts model.tcl]

set corner [channel::corner model]
dict with corner {}

# Estimates of the inputs from a list of words, ideal or corrected
proc estimates {words how} {
    return [lmap word $words {
        lassign $word code valid over
        if {!$valid || $over} {
            continue
        }
        {*}$how $code
    }]
}

# Inputs of the words that are in range
proc in_range {inputs words} {
    return [lmap input $inputs word $words {
        lassign $word code valid over
        if {!$valid || $over} {
            continue
        }
        set input
    }]
}

# Write one value a line
proc write_values {path values} {
    set handle [open $path w]
    puts $handle [join $values \n]
    close $handle
}

# SNDR of a tone's words, every word counted, over ranges included
proc sndr {folder name values} {
    set path [file join $folder $name.txt]
    write_values $path $values
    if {[catch {exec python3 [file join $model::root scripts spectrum.py] $path 127 2>@1} output]} {
        error "spectrum of $name: $output"
    }
    if {![regexp -line {^sndr_db = (\S+)$} $output -> value]} {
        error "spectrum of $name printed '$output'"
    }
    return [measure::number $value "the SNDR of $name"]
}

if {[catch {
    # Run the block decks four at a time, the longest first
    set blocks [model::decks $corner]
    set decks [list {*}[lrange $blocks 0 3] {*}[model::supply_decks $corner] {*}[lrange $blocks 4 5]]
    set logs {}
    for {set i 0} {$i < [llength $decks]} {incr i 8} {
        set logs [dict merge $logs [channel::simulate_together $folder [lrange $decks $i [expr {$i + 7}]]]]
    }
    set parameters [model::parameters $logs]
    channel::say "model parameters: $parameters"

    # Precise mode at each end of the supply, the corner's own run where it is one
    foreach {name supply_end} {model_low 1.08 model_high 1.32} {
        set name [expr {[dict exists $logs $name] ? $name : "model_precise"}]
        set end_parameters($supply_end) [model::at_supply $parameters $name [dict get $logs $name]]
        if {abs([dict get $end_parameters($supply_end) supply] - $supply_end) > 1e-6} {
            error "$name ran at [dict get $end_parameters($supply_end) supply] V, not $supply_end V"
        }
    }

    # Correction of each mode from a slow ramp with noise, and SNDR of the tone
    set results {}
    foreach mode {1 0} prefix {precise fast} count {8192 32768} seed {11 21} {
        channel::say "model: $prefix ramp and tone"
        set ramp [model::ramp 4096]
        set correction($mode) [model::fit_correction $ramp [model::run $folder $parameters $mode $ramp 1 $seed] 3]
        set tone [model::tone $count 127]
        set words [model::run $folder $parameters $mode $tone 1 [expr {$seed + 1}]]
        set codes [lmap word $words {lindex $word 0}]
        dict set results ${prefix}_sndr_before_db [sndr $folder ${prefix}_raw $codes]
        dict set results ${prefix}_sndr_db [sndr $folder ${prefix}_corrected \
            [lmap code $codes {model::correct $correction($mode) $code}]]
        dict set results ${prefix}_over_words [llength [lsearch -all -index 2 $words 1]]
    }

    # Offset and gain of the precise mode before and after correction, on a second ramp
    set ramp [model::ramp 4096]
    set words [model::run $folder $parameters 1 $ramp 1 13]
    set inputs [in_range $ramp $words]
    lassign [model::offset_gain $inputs [estimates $words [list model::ideal $parameters 1]]] offset_before gain_before
    lassign [model::offset_gain $inputs [estimates $words [list model::correct $correction(1)]]] offset_after gain_after

    # Offset at each end of the supply, read on the ideal line of the corner's
    # supply and trip, with that end's own slope and ring step, so that the
    # change of the ring's speed with the supply counts as gain, not offset
    foreach supply_end {1.08 1.32} {
        set words [model::codes $folder $end_parameters($supply_end) 1 $ramp]
        set line [dict merge $end_parameters($supply_end) [dict filter $parameters key supply trip]]
        lassign [model::offset_gain [in_range $ramp $words] [estimates $words [list model::ideal $line 1]]] \
            offset($supply_end)
    }
    set offset_supply [expr {1e3 * ($offset(1.32) - $offset(1.08)) / (1.32 - 1.08)}]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Print the figures
puts [format "precise_sndr_db = %.3f" [dict get $results precise_sndr_db]]
puts [format "fast_sndr_db = %.3f" [dict get $results fast_sndr_db]]
puts [format "precise_sndr_before_db = %.3f" [dict get $results precise_sndr_before_db]]
puts [format "fast_sndr_before_db = %.3f" [dict get $results fast_sndr_before_db]]
puts [format "offset_before_pct = %.4f" [expr {100.0 * $offset_before / 0.8}]]
puts [format "offset_after_pct = %.4f" [expr {100.0 * $offset_after / 0.8}]]
puts [format "gain_error_before_pct = %.4f" [expr {100.0 * $gain_before}]]
puts [format "gain_error_after_pct = %.4f" [expr {100.0 * $gain_after}]]
puts [format "offset_supply_mv_per_v = %.3f" $offset_supply]
puts [format "precise_over_words = %d" [dict get $results precise_over_words]]
puts [format "fast_over_words = %d" [dict get $results fast_over_words]]

# Parameters for the reader
proc parameter {prefix name} {
    return [dict get $::parameters ${prefix}_$name]
}
foreach prefix {precise fast} {
    set step 0.0
    for {set i 0} {$i < 10} {incr i} {
        set step [expr {$step + [parameter $prefix ring_step$i] / 10.0}]
    }
    puts [format "%s_gain = %.5f" $prefix [parameter $prefix gain]]
    puts [format "%s_share_mv = %.3f" $prefix [expr {1e3 * [parameter $prefix share]}]]
    puts [format "%s_slope_mv_per_ns = %.4f" $prefix [expr {1e-6 * [parameter $prefix slope]}]]
    puts [format "%s_curvature_pct_per_100mv = %.4f" $prefix [expr {100.0 * 0.1 * [parameter $prefix square] / [parameter $prefix linear]}]]
    puts [format "%s_lag_ns = %.4f" $prefix [expr {1e9 * [parameter $prefix lag]}]]
    puts [format "%s_detector_ns = %.4f" $prefix [expr {1e9 * [parameter $prefix detector]}]]
    puts [format "%s_tin_rise_ns = %.4f" $prefix [expr {1e9 * [parameter $prefix rise]}]]
    puts [format "%s_ring_step_ps = %.3f" $prefix [expr {1e12 * $step}]]
    puts [format "%s_ring_first_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix ring_first]}]]
    puts [format "%s_ring_stop_rise_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix ring_stop_rise]}]]
    puts [format "%s_ring_stop_fall_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix ring_stop_fall]}]]
    puts [format "%s_noise_mv = %.4f" $prefix [expr {1e3 * [parameter $prefix noise]}]]
    puts [format "%s_start_fit_mv = %.4f" $prefix [expr {1e3 * [parameter $prefix start_error]}]]
    puts [format "%s_trip_fit_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix trip_error]}]]
    puts [format "%s_level_fit_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix ramp_error]}]]
    puts [format "%s_ramps_tripped = %d" $prefix [parameter $prefix tripped]]
    puts [format "%s_ring_fit_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix ring_error]}]]
    puts [format "%s_ring_stop_conflict_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix stop_conflict]}]]
    puts [format "%s_bias_drift_ps = %.2f" $prefix [expr {1e12 * [parameter $prefix drift]}]]
}
puts [format "trip_v = %.5f" [dict get $parameters trip]]
