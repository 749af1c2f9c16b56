# spotvolt measurements

namespace eval measure {}

# Parse one number or fail
proc measure::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Require two lists of equal, sufficient length
proc measure::paired {xs ys least what} {
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] inputs against [llength $ys] values"
    }
    if {[llength $xs] < $least} {
        error "$what: [llength $xs] points, at least $least needed"
    }
}

# Word from its bits, least significant first, each 0 or 1
proc measure::word {bits} {
    set value 0
    set weight 1
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "a data bit is '$bit', not 0 or 1"
        }
        incr value [expr {$bit * $weight}]
        set weight [expr {$weight * 2}]
    }
    return $value
}

# Logic level of a node voltage against half the supply
proc measure::level {volts supply} {
    set volts [number $volts "a logic level"]
    if {$volts > 0.7 * $supply} {
        return 1
    }
    if {$volts < 0.3 * $supply} {
        return 0
    }
    error "a logic output sits at $volts V, between the levels of a $supply V supply"
}

# Least code step between neighbouring inputs, in input order.
# A point in range that is not valid or is over range counts as a step of 0.
proc measure::least_step {inputs codes valids overs low high} {
    paired $inputs $codes 2 "least step"
    paired $inputs $valids 2 "least step"
    paired $inputs $overs 2 "least step"
    set usable {}
    foreach input $inputs valid $valids over $overs {
        set input [number $input "an input"]
        set inside [expr {$input >= $low - 1e-9 && $input <= $high + 1e-9}]
        lappend usable [expr {!$inside || ($valid == 1 && $over == 0)}]
    }
    set order [lsort -real -indices $inputs]
    set least {}
    for {set i 1} {$i < [llength $order]} {incr i} {
        set below [lindex $order [expr {$i - 1}]]
        set above [lindex $order $i]
        if {[lindex $usable $below] && [lindex $usable $above]} {
            set step [expr {[number [lindex $codes $above] "a code"] - [number [lindex $codes $below] "a code"]}]
        } else {
            set step 0
        }
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    return [expr {int($least)}]
}

# Code at one input, found exactly in the list
proc measure::code_at {inputs codes input} {
    foreach x $inputs code $codes {
        if {abs($x - $input) < 1e-6} {
            return $code
        }
    }
    error "no conversion at $input V"
}

# Span: code at the top input less code at the bottom input
proc measure::span {inputs codes low high} {
    paired $inputs $codes 2 "span"
    return [expr {[code_at $inputs $codes $high] - [code_at $inputs $codes $low]}]
}

# Worst difference of model codes from transistor codes over the inputs in a
# range, in % of the transistor span there, and the input where it lies
proc measure::model_error_pct {inputs codes model low high} {
    paired $inputs $codes 2 "model error"
    paired $inputs $model 2 "model error"
    set span [expr {abs([span $inputs $codes $low $high])}]
    if {$span == 0} {
        error "model error: the transistor codes span nothing"
    }
    set worst -1
    set where ""
    foreach input $inputs code $codes predicted $model {
        set input [number $input "an input"]
        if {$input < $low - 1e-9 || $input > $high + 1e-9} {
            continue
        }
        set difference [expr {abs([number $predicted "a model code"] - [number $code "a code"])}]
        if {$difference > $worst} {
            set worst $difference
            set where $input
        }
    }
    return [list [expr {100.0 * $worst / $span}] $where]
}

# Least-squares line through the points, as {slope intercept}
proc measure::fit_line {xs ys} {
    paired $xs $ys 3 "line fit"
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set x [number $x "an input"]
        set y [number $y "a value"]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {abs($det) < 1e-30} {
        error "line fit: every input is the same"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# Worst deviation from the least-squares line, in % of the line's span over the inputs
proc measure::linearity_pct {xs ys} {
    lassign [fit_line $xs $ys] slope intercept
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set span [expr {abs($slope) * ($xmax - $xmin)}]
    set largest [tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]
    if {$span <= 1e-9 * $largest} {
        error "linearity: the values do not change with the input"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $span}]
}

# Integral of a power density over frequency, trapezoidal, from rows {f density}
# where density is an amplitude density (unit per root hertz)
proc measure::integrate_density {rows fmin fmax} {
    if {[llength $rows] < 2} {
        error "noise integration: [llength $rows] rows, at least 2 needed"
    }
    set total 0.0
    set previous {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "noise integration: a row is '$row', not frequency and density"
        }
        lassign $row f density
        set f [number $f "a frequency"]
        set power [expr {[number $density "a noise density"] ** 2}]
        if {$previous ne ""} {
            lassign $previous f0 p0
            if {$f <= $f0} {
                error "noise integration: frequencies do not rise at $f Hz"
            }
            set lo [expr {max($f0, $fmin)}]
            set hi [expr {min($f, $fmax)}]
            if {$hi > $lo} {
                # Interpolate linearly inside the interval
                set slope [expr {($power - $p0) / ($f - $f0)}]
                set plo [expr {$p0 + $slope * ($lo - $f0)}]
                set phi [expr {$p0 + $slope * ($hi - $f0)}]
                set total [expr {$total + 0.5 * ($plo + $phi) * ($hi - $lo)}]
            }
        }
        set previous [list $f $power]
    }
    return $total
}

# Charge noise of a current integrated over a window T: the current's
# density is weighted by |sin(pi f T) / (pi f)|^2, from rows {f density}
proc measure::integrated_charge {rows window} {
    if {$window <= 0} {
        error "charge noise: the window is $window s"
    }
    set weighted {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "charge noise: a row is '$row', not frequency and density"
        }
        lassign $row f density
        set f [number $f "a frequency"]
        set density [number $density "a noise density"]
        set x [expr {acos(-1) * $f * $window}]
        set gain [expr {$x == 0 ? $window : abs(sin($x)) / (acos(-1) * $f)}]
        lappend weighted [list $f [expr {$density * $gain}]]
    }
    set first [lindex $weighted 0 0]
    set last [lindex $weighted end 0]
    return [expr {sqrt([integrate_density $weighted $first $last])}]
}

# Time from an event until every later word is valid and within a tolerance of the
# settled code (the last word), from words {time code valid ...}. The good run must
# last at least a hold time before the last word. Returns seconds.
proc measure::first_valid {words event tolerance hold} {
    set after {}
    foreach word $words {
        if {[llength $word] < 3} {
            error "first valid code: a word is '$word', not time, code and valid"
        }
        lassign $word time code valid
        if {$valid ni {0 1}} {
            error "first valid code: a valid flag is '$valid'"
        }
        set time [number $time "a word time"]
        if {$time > $event} {
            lappend after [list $time [number $code "a code"] $valid]
        }
    }
    if {[llength $after] < 2} {
        error "first valid code: [llength $after] words after the event at $event s"
    }
    lassign [lindex $after end] last settled valid
    if {$valid != 1} {
        error "first valid code: the last word, at $last s, is not valid"
    }

    # Walk back to the first word of the good run
    set first $last
    foreach word [lreverse $after] {
        lassign $word time code valid
        if {$valid != 1 || abs($code - $settled) > $tolerance} {
            break
        }
        set first $time
    }
    if {$last - $first < $hold} {
        error "first valid code: the code has not settled by the end, at $last s"
    }
    return [expr {$first - $event}]
}

# Rising crossings of a level by a sampled waveform inside a time window,
# from rows {time volts}
proc measure::rises {rows level from to} {
    if {[llength $rows] < 2} {
        error "rises: [llength $rows] samples, at least 2 needed"
    }
    set count 0
    set previous {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "rises: a sample is '$row', not time and volts"
        }
        lassign $row time volts
        set time [number $time "a time"]
        set volts [number $volts "a voltage"]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$time <= $t0} {
                error "rises: times do not rise at $time s"
            }
            if {$v0 < $level && $volts >= $level} {
                set crossing [expr {$t0 + ($level - $v0) * ($time - $t0) / ($volts - $v0)}]
                if {$crossing > $from && $crossing <= $to} {
                    incr count
                }
            }
        }
        set previous [list $time $volts]
    }
    return $count
}

# Phase of the frozen ring from the levels of P0 to P4, 0 to 9 steps after
# the reset state 0 1 0 1 0
proc measure::ring_phase {levels} {
    if {[llength $levels] != 5} {
        error "ring phase: [llength $levels] levels, not 5"
    }
    set code {}
    foreach level $levels reset {0 1 0 1 0} {
        if {$level ni {0 1}} {
            error "ring phase: a level is '$level', not 0 or 1"
        }
        lappend code [expr {$level ^ $reset}]
    }
    # Steps 1 to 5 set stages 0 to 4 in turn, steps 6 to 10 clear them
    set ones [tcl::mathop::+ {*}$code]
    set expected {}
    for {set stage 0} {$stage < 5} {incr stage} {
        lappend expected [expr {[lindex $code 0] ? $stage < $ones : $stage >= 5 - $ones}]
    }
    if {$code ne $expected} {
        error "ring phase: the levels [join $levels {}] are no state of the ring"
    }
    return [expr {[lindex $code 0] || $ones == 0 ? $ones : 10 - $ones}]
}

# Ring steps from the P0 rises before the freeze and the frozen phase
proc measure::ring_steps {rises phase} {
    set rises [number $rises "a count of P0 rises"]
    set phase [number $phase "a phase"]
    if {$phase < 0 || $phase > 9} {
        error "ring steps: the phase is $phase"
    }
    # P0 rises on step 1 of every period
    set periods [expr {$rises - ($phase >= 1)}]
    if {$periods < 0} {
        error "ring steps: $rises P0 rises cannot end in phase $phase"
    }
    return [expr {int(10 * $periods + $phase)}]
}

# Change from one value to another, in % of the first, either direction
proc measure::change_pct {from to} {
    set from [number $from "a start value"]
    set to [number $to "an end value"]
    if {$from == 0 || $from * $to < 0} {
        error "change: from $from to $to has no meaningful ratio"
    }
    return [expr {100.0 * abs($to - $from) / abs($from)}]
}

# Fields of every line that starts with a tag, from a log's text
proc measure::tagged {text tag fields} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != $fields + 1} {
            error "a $tag line has [expr {[llength $words] - 1}] fields, not $fields: '$line'"
        }
        set row {}
        foreach word [lrange $words 1 end] {
            lappend row [number $word "a $tag field"]
        }
        lappend rows $row
    }
    return $rows
}

# Read a whole file or fail
proc measure::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
