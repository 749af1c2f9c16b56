# Whole-channel transfer

source [file join [file dirname [info script]] .. scripts channel.tcl]

# Read the corner from the sign-off environment
set corner [channel::corner transfer]
dict with corner {}

# Inputs: 0 V, 33 even inputs and the supply
set inputs [list 0.0]
for {set i 0} {$i <= 32} {incr i} {
    lappend inputs [expr {0.1 + 0.025 * $i}]
}
lappend inputs $supply

# Deck of one mode, with its sample times and first precharge release
proc prepare {mode} {
    global supply logic inputs header netlist
    set period $channel::period
    set length [channel::conversion $mode]
    set blank [expr {$mode ? 6 : 22}]

    # Release RST_N between clock edges; EN and MODE are set from the start
    set release 20e-9
    set start [channel::first_start $release]

    # Step the input in cycle 5 of the conversion before, while SIN is open.
    # The blanked conversions see 0.9 V, whose short ramps keep the ring idle.
    set first [expr {$blank + 2}]
    set steps {}
    set samples {}
    set index 0
    foreach input $inputs {
        set conversion [expr {$first + $index}]
        set begin [expr {$start + $conversion * $length}]
        lappend steps [list [expr {$begin - $length + 5 * $period}] $input]

        # Sample the word well inside its register period
        set window_end [expr {$begin + ($mode ? 20 : 8) * $period}]
        lappend samples [expr {$window_end + $length}]
        incr index
    }
    set stop [expr {[lindex $samples end] + 1e-9}]

    # Mid-scale ramp: TIN high time in the conversion of 0.5 V
    set middle [expr {$start + ($first + 17) * $length}]
    set probes [list \
        "meas tran first_k2 when v(xdut.pch_b)=[expr {$logic / 2}] rise=1" \
        "meas tran mid_ramp trig v(xdut.tin) val=[expr {$supply / 2}] rise=1 td=[format %.6g $middle] targ v(xdut.tin) val=[expr {$supply / 2}] fall=1 td=[format %.6g $middle]" \
        "let mid_ramp_ns = mid_ramp * 1e9" \
        "echo \"mid_ramp_ns = \$&mid_ramp_ns\""]

    set options [dict create header $header netlist $netlist control cosim \
        stop $stop vin [list 0.9 $steps] rst_n [list 0 [list [list $release 1]]] en {1 {}} \
        mode [list $mode {}] samples $samples saves "v(xdut.pch_b) v(xdut.tin)" probes $probes]
    set name [expr {$mode ? "precise" : "fast"}]
    return [list transfer_$name [channel::deck "spotvolt transfer, $name mode" $options] $samples [expr {$start + 2 * $period}]]
}

# Rows {input code valid over} and the mid-scale ramp of one mode from its log
proc convert {name text samples expected} {
    global logic inputs

    # Check that the control runs on the expected conversion grid
    if {![regexp -line {^first_k2\s*=\s*(\S+)} $text -> k2] || ![string is double -strict $k2]} {
        error "$name: no precharge release found"
    }
    if {abs($k2 - $expected) > 1e-9} {
        error "$name: the first precharge release is at $k2 s, not near $expected s"
    }
    if {![regexp -line {^mid_ramp_ns\s*=\s*(\S+)} $text -> ramp] || ![string is double -strict $ramp]} {
        error "$name: no mid-scale ramp measured"
    }

    set rows {}
    foreach input $inputs word [channel::words $text $samples $logic] {
        lassign $word time code valid over
        lappend rows [list $input $code $valid $over]
        channel::say [format "%s %.3f V: code %4d valid %d over %d" $name $input $code $valid $over]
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

# Run both modes at once, one ngspice process each
if {[catch {
    lassign [prepare 0] fast_name fast_deck fast_samples fast_k2
    lassign [prepare 1] precise_name precise_deck precise_samples precise_k2
    set logs [channel::simulate_together $folder [list $fast_name $fast_deck $precise_name $precise_deck]]
    lassign [convert $fast_name [dict get $logs $fast_name] $fast_samples $fast_k2] fast fast_ramp
    lassign [figures $fast] fast_step fast_span fast_middle
    lassign [convert $precise_name [dict get $logs $precise_name] $precise_samples $precise_k2] precise precise_ramp
    lassign [figures $precise] precise_step precise_span precise_middle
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
