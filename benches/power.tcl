# Whole-channel power in fast mode

source [file join [file dirname [info script]] .. scripts channel.tcl]

set corner [channel::corner power]
dict with corner {}
set reference 10e-6

# Power at 0.1 V, whose ramps are the longest and keep the ring running longest.
#
# Two runs of the whole channel at once, on the same header and netlist:
# - gates: the control as its synthesised netlist on the kit's transistor-level
#   cells, from reset to the end of conversions 2 and 3. Every supply is read
#   over those two conversions. The sink is still starting there, so the ramps
#   run the longest that the control allows and the ring and its counter do the
#   most work that a conversion can ask of them: the logic's power errs high.
# - settle: the d_cosim control, whose analog part is the same circuit, to the
#   end of conversion 21, by which the sink has settled. Its analog supply over
#   conversions 20 and 21, less the same over conversions 2 and 3, moves the
#   analog power of the gates run to the settled sink.
# Every simulated nanosecond of the synthesised control costs seconds, so it
# runs 0.25 us instead of the 1.1 us that the sink takes to settle.
set release 20e-9
set length [channel::conversion 0]
set start [channel::first_start $release]
set windows [dict create early [list [expr {$start + 2 * $length}] [expr {$start + 4 * $length}]] \
    settled [list [expr {$start + 20 * $length}] [expr {$start + 22 * $length}]]]

# Measures of one window
proc probes {window names} {
    global windows
    lassign [dict get $windows $window] from to
    set range "from=[format %.6g $from] to=[format %.6g $to]"
    set lines {}
    foreach name $names {
        switch -- $name {
            analog {lappend lines "meas tran ${window}_analog_current avg i(vsupply) $range"}
            logic {lappend lines "meas tran ${window}_logic_current avg i(vlogic) $range"}
            ramps {lappend lines "meas tran ${window}_ramps integ v(xdut.tin) $range"}
        }
    }
    return $lines
}

# Deck of one run that ends with a window
proc deck {name control window probes} {
    global header netlist windows release
    set stop [expr {[lindex [dict get $windows $window] 1] + 1e-9}]
    set options [dict create header $header netlist $netlist control $control \
        stop $stop vin {0.1 {}} rst_n [list 0 [list [list $release 1]]] en {1 {}} mode {0 {}} \
        samples {} saves "i(vsupply) i(vlogic) v(xdut.tin)" probes $probes]
    return [list $name [channel::deck "spotvolt power, fast mode, $name" $options]]
}

# A figure that a run must have printed
proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name measured"
    }
    return $value
}

# Fraction of a window for which TIN was high
proc duty {ramps window} {
    global windows supply
    lassign [dict get $windows $window] from to
    return [expr {$ramps / $supply / ($to - $from)}]
}

if {[catch {
    set jobs [concat \
        [deck gates gates early [probes early {analog logic ramps}]] \
        [deck settle cosim settled [concat [probes early {analog ramps}] [probes settled {analog ramps}]]]]
    set logs [channel::simulate_together $folder $jobs]
    set gates [dict get $logs gates]
    set settle [dict get $logs settle]
    set analog_early [figure $gates early_analog_current]
    set logic_early [figure $gates early_logic_current]
    set gates_duty [duty [figure $gates early_ramps] early]
    set settle_early [figure $settle early_analog_current]
    set settle_settled [figure $settle settled_analog_current]
    set early_duty [duty [figure $settle early_ramps] early]
    set settled_duty [duty [figure $settle settled_ramps] settled]

    # A ring that never ran would make the power look low
    if {$gates_duty < 0.05} {
        error [format "TIN was high for %.1f%% of the window, so the ring hardly ran" [expr {100 * $gates_duty}]]
    }
    # Both controls must have run the analog part alike over the early window
    if {abs($early_duty - $gates_duty) > 0.01 * $gates_duty} {
        error [format "TIN was high for %.2f%% of conversions 2 and 3 with the synthesised control and %.2f%% with d_cosim" \
            [expr {100 * $gates_duty}] [expr {100 * $early_duty}]]
    }
} message]} {
    puts stderr "power: $message"
    exit 1
}

# Supply currents flow out of the sources' positive nodes
set correction [expr {-($settle_settled - $settle_early) * $supply}]
set analog [expr {-$analog_early * $supply + $correction + $reference * $supply}]
set gates [expr {-$logic_early * $logic}]
channel::say [format "TIN high for %.1f%% of conversions 2 and 3 (synthesised control), %.1f%% of conversions 20 and 21 (settled)" \
    [expr {100 * $gates_duty}] [expr {100 * $settled_duty}]]
puts [format "analog_mw = %.4f" [expr {1e3 * $analog}]]
puts [format "logic_mw = %.4f" [expr {1e3 * $gates}]]
puts [format "total_mw = %.4f" [expr {1e3 * ($analog + $gates)}]]
puts [format "settle_correction_mw = %.4f" [expr {1e3 * $correction}]]
puts [format "settled_ramp_duty_pct = %.2f" [expr {100 * $settled_duty}]]
