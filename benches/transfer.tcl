# Whole-channel transfer

source [file join [file dirname [info script]] .. scripts model.tcl]

# Read the corner from the sign-off environment
set corner [channel::corner transfer]
dict with corner {}

# Inputs: 0 V, 33 even inputs and the supply
set inputs [list 0.0]
for {set i 0} {$i <= 32} {incr i} {
    lappend inputs [expr {0.1 + 0.025 * $i}]
}
lappend inputs $supply

# The precise codes of a nominal run are held to the model, so its precise decks
# integrate the ring finely enough (design review, F2) and split the inputs into
# four interleaved shares that run side by side. Two shares save the CPU time of
# the blanked conversions that each share repeats, but a share at ff then runs
# alone at the end of CI for about half an hour. Fast mode and the mismatch
# samples keep the channel's own tolerance, because their rows read spans and
# least steps, which that error moves by about 1%.
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
if {$sample} {
    set shares [dict create 0 1 1 1]
    set accurate [dict create 0 "" 1 ""]
} else {
    set shares [dict create 0 1 1 4]
    set accurate [dict create 0 "" 1 $channel::accurate]
}

# Deck of one mode on one share of the inputs, with its sample times and first precharge release
proc prepare {mode share} {
    global supply logic inputs header netlist shares accurate
    set period $channel::period
    set length [channel::conversion $mode]
    set blank [expr {$mode ? 6 : 22}]
    set count [dict get $shares $mode]

    # Release RST_N between clock edges; EN and MODE are set from the start
    set release 20e-9
    set start [channel::first_start $release]

    # Step the input in cycle 5 of the conversion before, while SIN is open.
    # The blanked conversions see the supply, whose ramps are the shortest, so
    # that the ring, which sets the cost of a run, idles until the first word.
    set first [expr {$blank + 2}]
    set steps {}
    set samples {}
    set indices {}
    set probes [list "meas tran first_k2 when v(xdut.pch_b)=[expr {$logic / 2}] rise=1"]
    set conversion $first
    for {set index $share} {$index < [llength $inputs]} {incr index $count} {
        set begin [expr {$start + $conversion * $length}]
        lappend steps [list [expr {$begin - $length + 5 * $period}] [lindex $inputs $index]]

        # Sample the word well inside its register period
        set window_end [expr {$begin + ($mode ? 20 : 8) * $period}]
        lappend samples [expr {$window_end + $length}]
        lappend indices $index

        # Mid-scale ramp: TIN high time in the conversion of 0.5 V
        if {abs([lindex $inputs $index] - 0.5) < 1e-9} {
            set middle [format %.6g $begin]
            lappend probes \
                "meas tran mid_ramp trig v(xdut.tin) val=[expr {$supply / 2}] rise=1 td=$middle targ v(xdut.tin) val=[expr {$supply / 2}] fall=1 td=$middle" \
                "let mid_ramp_ns = mid_ramp * 1e9" \
                "echo \"mid_ramp_ns = \$&mid_ramp_ns\""
        }
        incr conversion
    }
    set stop [expr {[lindex $samples end] + 1e-9}]

    set options [dict create header $header netlist $netlist control cosim \
        stop $stop vin [list $supply $steps] rst_n [list 0 [list [list $release 1]]] en {1 {}} \
        mode [list $mode {}] samples $samples saves "v(xdut.pch_b) v(xdut.tin)" probes $probes \
        spice_options [dict get $accurate $mode]]
    set name transfer_[expr {$mode ? "precise" : "fast"}]
    if {$count > 1} {
        append name _$share
    }
    set title "spotvolt transfer, [expr {$mode ? "precise" : "fast"}] mode, inputs [join $indices ,]"
    return [list $name [channel::deck $title $options] $indices $samples [expr {$start + 2 * $period}]]
}

# Rows {input code valid over} of one mode in input order, and its mid-scale ramp, from its decks' logs
proc convert {mode decks logs} {
    global logic inputs
    set ramp ""
    set codes [dict create]
    foreach deck $decks {
        lassign $deck name text indices samples expected
        set log [dict get $logs $name]

        # Check that the control runs on the expected conversion grid
        if {![regexp -line {^first_k2\s*=\s*(\S+)} $log -> k2] || ![string is double -strict $k2]} {
            error "$name: no precharge release found"
        }
        if {abs($k2 - $expected) > 1e-9} {
            error "$name: the first precharge release is at $k2 s, not near $expected s"
        }
        if {[regexp -line {^mid_ramp_ns\s*=\s*(\S+)} $log -> value]} {
            if {![string is double -strict $value]} {
                error "$name: the mid-scale ramp reads '$value'"
            }
            set ramp $value
        }
        foreach index $indices word [channel::words $log $samples $logic] {
            dict set codes $index [lrange $word 1 3]
        }
    }
    if {$ramp eq ""} {
        error "[expr {$mode ? "precise" : "fast"}] mode: no mid-scale ramp measured"
    }

    set rows {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        if {![dict exists $codes $index]} {
            error "no word for input $index"
        }
        lassign [dict get $codes $index] code valid over
        set input [lindex $inputs $index]
        lappend rows [list $input $code $valid $over]
        channel::say [format "%s %.3f V: code %4d valid %d over %d" [expr {$mode ? "precise" : "fast"}] $input $code $valid $over]
    }
    return [list $rows $ramp]
}

# Figures of one mode from its rows
proc figures {rows} {
    set xs {}; set codes {}; set valids {}; set overs {}
    foreach row $rows {
        lassign $row x code valid over
        lappend xs $x
        lappend codes $code
        lappend valids $valid
        lappend overs $over
    }
    set step [measure::least_step $xs $codes $valids $overs 0.1 0.9]
    set span [measure::span $xs $codes 0.1 0.9]
    return [list $step $span [measure::code_at $xs $codes 0.5]]
}

# Run every deck of both modes at once, one ngspice process each
if {[catch {
    set decks [dict create]
    set jobs {}
    foreach mode {0 1} {
        for {set share 0} {$share < [dict get $shares $mode]} {incr share} {
            set deck [prepare $mode $share]
            dict lappend decks $mode $deck
            lappend jobs [lindex $deck 0] [lindex $deck 1]
        }
    }
    # The model's own block runs go beside the channel's decks on a nominal run
    if {!$sample} {
        lappend jobs {*}[model::decks $corner]
    }
    set logs [channel::simulate_together $folder $jobs]
    lassign [convert 0 [dict get $decks 0] $logs] fast fast_ramp
    lassign [figures $fast] fast_step fast_span fast_middle
    lassign [convert 1 [dict get $decks 1] $logs] precise precise_ramp
    lassign [figures $precise] precise_step precise_span precise_middle

    # Model codes on the same inputs with its noise off, against the transistors
    if {!$sample} {
        set parameters [model::parameters $logs]
        foreach mode {0 1} rows [list $fast $precise] {
            set codes [lmap row $rows {lindex $row 1}]
            set predicted [lmap word [model::codes $folder $parameters $mode $inputs] {lindex $word 0}]
            foreach input $inputs code $codes guess $predicted {
                channel::say [format "model, %s %.3f V: transistors %4d, model %4d" \
                    [expr {$mode ? "precise" : "fast"}] $input $code $guess]
            }
            set error($mode) [measure::model_error_pct $inputs $codes $predicted 0.1 0.9]
        }
    }
} message]} {
    puts stderr "transfer: $message"
    exit 1
}

# Print the figures
puts "fast_span_codes = $fast_span"
puts "fast_min_step_codes = $fast_step"
puts "precise_min_step_codes = $precise_step"
puts "precise_span_codes = $precise_span"
puts "fast_mid_code = $fast_middle"
puts "precise_mid_code = $precise_middle"
puts [format "fast_mid_ramp_ns = %.4f" $fast_ramp]
puts [format "precise_mid_ramp_ns = %.4f" $precise_ramp]
if {!$sample} {
    puts [format "model_error_pct = %.4f" [lindex $error(1) 0]]
    puts [format "fast_model_error_pct = %.4f" [lindex $error(0) 0]]
    puts [format "model_error_input_v = %.3f" [lindex $error(1) 1]]
    puts [format "fast_model_error_input_v = %.3f" [lindex $error(0) 1]]
}
