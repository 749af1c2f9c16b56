# Real-number model of the channel

source [file join [file dirname [info script]] channel.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Inputs of the block runs, 0.1 V repeated last to show any drift of the bias
    variable inputs {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.1}

    # Time of conversions at 0.9 V ahead of the measured ones, so that the bias
    # has settled as far as in the channel's first valid words
    variable settle {1.2e-6 1.6e-6}

    # Integration of the block runs. The charge tolerance is the precise
    # transfer's, because the default one lengthens the ring's step by about 1%
    # (design review, F2) and moved the fast SNDR at tt from 45.8 to 40.7 dB (K3).
    variable accurate_options "method=gear reltol=1e-4 $channel::accurate"
    variable max_step 200p
    variable runs 0

    # Nodes that the front-end decks write, in the order that model::waves reads
    variable probes {v(xanalog.x) v(tin) v(xanalog.xring.n0) v(xanalog.xring.n1) v(xanalog.xring.n2) v(xanalog.xring.n3) v(xanalog.xring.n4)}
}

# Cycles of one conversion and its window end
proc model::timing {mode} {
    return [expr {$mode ? {32 20} : {8 8}}]
}

# Deck of the front end in one mode: the channel's analog top, which loads TIN
# with its wire and the ring, driven with the control's phases
proc model::front_deck {corner mode supply name} {
    variable root
    variable inputs
    variable settle
    variable accurate_options
    variable max_step
    variable probes
    set period $channel::period
    lassign [timing $mode] cycles window_end
    set length [expr {$cycles * $period}]
    set level [format %.6g $supply]
    set half [format %.6g [expr {$supply / 2.0}]]
    set waves [file join [file normalize [dict get $corner folder]] $name.waves]

    set lines [list "* spotvolt model, front end in [expr {$mode ? "precise" : "fast"}] mode at $level V"]
    lappend lines ".include \"[file normalize [dict get $corner header]]\""
    lappend lines ".include \"[file normalize [dict get $corner netlist]]\""
    lappend lines ".option $accurate_options"

    # Supply, reference and mode
    lappend lines "" "vsupply vdd 0 $level" "iref 0 iref dc 10u" "ven en 0 $level" \
        "vmode mode 0 [expr {$mode ? $level : 0}]"

    # Phases of the control from the first conversion on
    set first 25e-9
    set phases {
        pch_b 0 2 window_end
        sin 1 2.5 window_end
        sgnd 0 3 window_end
        stop 1 3 window_end
        start 0 4 window_end
        dcg 0 4 window_end
    }
    foreach {node idle from to} $phases {
        set to [expr {$to eq "window_end" ? $window_end : $to}]
        set low [expr {$idle ? $level : 0}]
        set high [expr {$idle ? 0 : $level}]
        lappend lines [format "v%s %s 0 pulse(%s %s %.6gn 100p 100p %.6gn %.6gn)" $node $node $low $high \
            [expr {($first + $from * $period) * 1e9}] [expr {(($to - $from) * $period - 100e-12) * 1e9}] [expr {$length * 1e9}]]
    }
    # Input steps in cycle 5 of the conversion before, while SIN is open.
    # The ring reset is released from half a cycle after k3 to half a cycle
    # after the capture, only in the conversions that measure the ring, to save time.
    set count [expr {int(ceil([lindex $settle $mode] / $length))}]
    set points [list 0 0.9]
    set resets [list 0 $level]
    set volts 0.9
    set plan {}
    set index 0
    foreach input $inputs {
        set begin [expr {$first + ($count + $index) * $length}]
        set step [expr {$begin - $length + 5 * $period}]
        lappend points [format %.6g $step] $volts [format %.6g [expr {$step + 1e-9}]] $input
        set volts $input
        set ring [expr {!$mode || $input >= 0.6 - 1e-9}]
        if {$ring} {
            foreach {time from to} [list [expr {$begin + 3.5 * $period}] $level 0 [expr {$begin + ($window_end + 2.5) * $period}] 0 $level] {
                lappend resets [format %.6g $time] $from [format %.6g [expr {$time + 100e-12}]] $to
            }
        }
        lappend plan [format "echo \"model_conversion %d %.6g %.6g %d\"" $index $input $begin $ring]
        incr index
    }
    lappend lines "vring_rst ring_rst 0 pwl([join $resets { }])"
    lappend lines "vsource source 0 pwl([join $points { }])" "rsource source vin 1k"
    set begin [expr {$first + $count * $length}]
    set stop [expr {$first + ($count + [llength $inputs]) * $length + 4 * $period}]

    # Take the front end from the channel's analog top, so that every load and
    # capacitor that the channel carries is here too
    lappend lines ".include \"[file join $root spice spotvolt_analog.spice]\"" "" \
        "xanalog vin iref pch_b sin sgnd dcg start stop ring_rst en mode tin p0 p1 p2 p3 p4 r0 r3 vdd 0 spotvolt_analog"

    # Lone detector held in reset for the trip sweep
    lappend lines "vsweep sweep 0 0" "xtrip sweep 0 vdd tin_alone vdd 0 detector"

    lappend lines "" ".control" "set num_threads=1"
    lappend lines "save v(xtrip.trip)" "dc vsweep 0 $level 0.5m" "meas dc trip_v when v(xtrip.trip)=$half"
    lappend lines "echo \"model_trip \$&trip_v\""
    lappend lines "save $probes"
    lappend lines [format "tran 10p %.6g %.6g %s" $stop [expr {$begin - 1e-9}] $max_step]
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "wrdata $waves $probes"
    lappend lines [format "echo \"model_front %d %.6g %.6g %d %d %s\"" $mode $supply $period $cycles $window_end $waves]
    lappend lines {*}$plan
    lappend lines "rusage trantime tranpoints" ".endc" ".end"
    return [join $lines \n]
}

# Waveform columns {time x tin n0 n1 n2 n3 n4} from a wrdata file
proc model::waves {path} {
    variable probes
    set rows [split [string trim [measure::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set expected [list time {*}$probes]
    if {$names ne $expected} {
        error "$path has the columns '$names'"
    }
    set columns [lrepeat 8 {}]
    set previous -1
    foreach row [lrange $rows 1 end] {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != 8} {
            error "$path has a row of [llength $values] values"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path holds '$value', not a number"
            }
        }
        if {[lindex $values 0] <= $previous} {
            continue
        }
        set previous [lindex $values 0]
        for {set i 0} {$i < 8} {incr i} {
            lset columns $i end+1 [lindex $values $i]
        }
    }
    if {[llength [lindex $columns 0]] < 10} {
        error "$path holds [llength [lindex $columns 0]] time points"
    }
    return $columns
}

# Index of the first time point at or after a time
proc model::index_at {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time > [lindex $times $high]} {
        return [llength $times]
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Value of a column at a time, interpolated
proc model::sample {times values time} {
    set i [index_at $times $time]
    if {$i == 0 || $i >= [llength $times]} {
        error "no sample at $time s"
    }
    set t0 [lindex $times [expr {$i - 1}]]
    set v0 [lindex $values [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v1 [lindex $values $i]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Crossings of a level between two times, as {time direction}, direction 1 rising
proc model::crossings {times values level from to} {
    set found {}
    set i [expr {max(1, [index_at $times $from])}]
    set last [llength $times]
    while {$i < $last} {
        set t1 [lindex $times $i]
        if {$t1 > $to} {
            break
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 < $level) != ($v1 < $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $from} {
                lappend found [list $time [expr {$v1 > $v0}]]
            }
        }
        incr i
    }
    return $found
}

# Direction of ring edge k, counted from 0: stage k mod 5 rises in even half periods
# when it is even, and in odd ones when it is odd
proc model::edge_rises {k} {
    return [expr {(($k % 5) + $k / 5) % 2 == 0}]
}

# Ring edges between two times, in the order of the ring from its reset state.
# A stage that turns back undoes its edge.
proc model::ring_edges {columns half from to} {
    set times [lindex $columns 0]
    set events {}
    for {set stage 0} {$stage < 5} {incr stage} {
        set values [lindex $columns [expr {3 + $stage}]]
        set level [expr {[sample $times $values $from] > $half}]
        if {$level != $stage % 2} {
            error "ring stage $stage is not in its reset state at $from s"
        }
        foreach crossing [crossings $times $values $half $from $to] {
            lappend events [list {*}$crossing $stage]
        }
    }
    set edges {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time direction stage
        set k [llength $edges]
        if {$stage == $k % 5 && $direction == [edge_rises $k]} {
            lappend edges $time
        } elseif {$k > 0 && $stage == ($k - 1) % 5 && $direction != [edge_rises [expr {$k - 1}]]} {
            set edges [lrange $edges 0 end-1]
        } else {
            error "ring stage $stage moves out of turn at $time s"
        }
    }
    return $edges
}

# Least-squares solution of rows {value term term ...}, as the coefficients of the terms
proc model::least_squares {rows what} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $size + 1} {
        error "$what: [llength $rows] points, at least [expr {$size + 1}] needed"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        lappend matrix [lrepeat [expr {$size + 1}] 0.0]
    }
    foreach row $rows {
        if {[llength $row] != $size + 1} {
            error "$what: a point is '$row'"
        }
        set row [lmap value $row {measure::number $value "a value of the $what"}]
        set terms [lrange $row 1 end]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + [lindex $row 0] * [lindex $terms $i]}]
        }
    }

    # Solve by elimination with partial pivoting
    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            error "$what: the points do not fix every coefficient"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $coefficients
}

# Least-squares polynomial through points, as coefficients from the constant up
proc model::fit_polynomial {xs ys order} {
    measure::paired $xs $ys [expr {$order + 2}] "polynomial fit"
    set rows {}
    foreach x $xs y $ys {
        set x [measure::number $x "an abscissa"]
        set row [list $y]
        for {set i 0} {$i <= $order} {incr i} {
            lappend row [expr {$x ** $i}]
        }
        lappend rows $row
    }
    return [least_squares $rows "polynomial fit"]
}

# Value of a polynomial from its coefficients
proc model::polynomial {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Time of ring edge k, counted from 0, placed by the first edge and the steps
proc model::placed {first steps k} {
    set time $first
    for {set j 1} {$j <= $k} {incr j} {
        set time [expr {$time + [lindex $steps [expr {$j % 10}]]}]
    }
    return $time
}

# Ring steps from lists of edge times after TIN's rise, as {first steps error}.
# Each step is the mean of its place in the ten-step cycle after the first
# cycle, and the first edge the mean of where the later edges put it, so that
# the long ramps are placed well. Step j leads from edge j - 1 to edge j.
proc model::ring_fit {edge_lists} {
    set sums [lrepeat 10 0.0]
    set counts [lrepeat 10 0]
    foreach edges $edge_lists {
        for {set k 10} {$k < [llength $edges]} {incr k} {
            set place [expr {$k % 10}]
            lset sums $place [expr {[lindex $sums $place] + [lindex $edges $k] - [lindex $edges $k-1]}]
            lset counts $place [expr {[lindex $counts $place] + 1}]
        }
    }
    if {0 in $counts} {
        error "the ring runs too briefly to measure its steps"
    }
    set steps [lmap sum $sums count $counts {expr {$sum / $count}}]

    set offsets 0.0
    set count 0
    foreach edges $edge_lists {
        set time 0.0
        set k 0
        foreach edge $edges {
            if {$k >= 10} {
                set offsets [expr {$offsets + $edge - $time}]
                incr count
            }
            incr k
            set time [expr {$time + [lindex $steps [expr {$k % 10}]]}]
        }
    }
    set first [expr {$offsets / $count}]

    set error 0.0
    foreach edges $edge_lists {
        set time $first
        set k 0
        foreach edge $edges {
            set error [expr {max($error, abs($edge - $time))}]
            incr k
            set time [expr {$time + [lindex $steps [expr {$k % 10}]]}]
        }
    }
    return [list $first $steps $error]
}

# Delays from TIN's fall to the freeze of the ring, for the rising edges
# (even k, gated by the header) and the falling ones (odd k, gated by the
# footer), from conversions {high edges}. The last counted edge of each kind
# bounds the delay of its kind from below, and the first edge not counted
# bounds that of its kind from above, as the steps place them. An edge after
# that one is held by the ring's order, not by its delay, and bounds nothing.
# A kind bounded on one side only is placed a mean step beyond that bound.
# Returns {rise fall conflict}, the conflict being how far the tightest
# bounds of a kind cross, 0 when they agree.
proc model::ring_stop {conversions first steps} {
    set lows {{} {}}
    set highs {{} {}}
    foreach conversion $conversions {
        lassign $conversion high_time count
        for {set k [expr {max(0, $count - 2)}]} {$k < $count} {incr k} {
            lset lows [expr {$k % 2}] end+1 [expr {[placed $first $steps $k] - $high_time}]
        }
        lset highs [expr {$count % 2}] end+1 [expr {[placed $first $steps $count] - $high_time}]
    }
    set step [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
    set delays {}
    set conflict 0.0
    foreach kind {0 1} {
        set kind_lows [lindex $lows $kind]
        set kind_highs [lindex $highs $kind]
        if {[llength $kind_lows] && [llength $kind_highs]} {
            set low [tcl::mathfunc::max {*}$kind_lows]
            set high [tcl::mathfunc::min {*}$kind_highs]
            lappend delays [expr {($low + $high) / 2}]
            set conflict [expr {max($conflict, $low - $high)}]
        } elseif {[llength $kind_lows]} {
            lappend delays [expr {[tcl::mathfunc::max {*}$kind_lows] + $step}]
        } elseif {[llength $kind_highs]} {
            lappend delays [expr {[tcl::mathfunc::min {*}$kind_highs] - $step}]
        } else {
            error "ring stop: no conversion bounds the delay of either kind of edge"
        }
    }
    return [list {*}$delays $conflict]
}

# Parameters of one mode from a front-end log and its waveforms
proc model::front {name text} {
    set rows [measure::tagged [regsub -all -line {^model_front (.*) \S+$} $text {model_front \1}] model_front 5]
    if {[llength $rows] != 1 || ![regexp -line {^model_front .* (\S+)$} $text -> path]} {
        error "$name: no front-end plan in its log"
    }
    lassign [lindex $rows 0] mode supply period cycles window_end
    set trips [measure::tagged $text model_trip 1]
    if {[llength $trips] != 1} {
        error "$name: [llength $trips] trip levels in its log, not 1"
    }
    set trip [lindex $trips 0 0]
    set half [expr {$supply / 2.0}]
    set plan [measure::tagged $text model_conversion 4]
    if {[llength $plan] < 5} {
        error "$name: [llength $plan] conversions in its log, at least 5 needed"
    }
    set columns [waves $path]
    lassign $columns times xs tins

    # Times of each conversion from its DCG edge at k4
    set conversions {}
    foreach row $plan {
        lassign $row index input begin ring
        set k4 [expr {$begin + 4 * $period}]
        set end [expr {$begin + $window_end * $period}]
        set reset [expr {$begin + ($window_end + 2.5) * $period}]
        set x0 [sample $times $xs $k4]
        set cross [lindex [crossings $times $xs $trip $k4 $end] 0 0]
        set rise [lindex [lsearch -inline -index 1 -all [crossings $times $tins $half $k4 $end] 1] 0 0]
        if {$rise eq ""} {
            error "$name: TIN does not rise in conversion $index"
        }
        set fall [lindex [lsearch -inline -index 1 -all [crossings $times $tins $half $rise [expr {$reset - 1e-10}]] 0] 0 0]
        if {$fall eq ""} {
            error "$name: TIN does not fall in conversion $index"
        }
        set edges {}
        if {$ring} {
            set edges [ring_edges $columns $half [expr {$k4 - 1e-10}] [expr {$reset - 1e-10}]]
        }
        lappend conversions [dict create index $index input $input k4 $k4 x0 $x0 ring $ring \
            cross [expr {$cross eq "" ? "" : $cross - $k4}] rise [expr {$rise - $k4}] fall [expr {$fall - $k4}] \
            late [expr {$fall > $end}] edges [lmap edge $edges {expr {$edge - $rise}}]]
    }

    # Start of x against the input
    set inputs [lmap conversion $conversions {dict get $conversion input}]
    set starts [lmap conversion $conversions {dict get $conversion x0}]
    lassign [measure::fit_line $inputs $starts] slope intercept
    set gain [expr {-$slope}]
    set share [expr {$supply - $intercept}]
    set start_error 0.0
    foreach input $inputs x0 $starts {
        set start_error [expr {max($start_error, abs($x0 - ($intercept + $slope * $input)))}]
    }

    # Time from DCG to each level below the start, the trip included, so that a
    # ramp that leaves its window still counts. The time to the trip is
    # lag + linear u0 + square u0^2 for a start u0 above the trip, and each
    # level u above the trip comes earlier by its own terms in u and u^2,
    # because the sink's drain takes a share of x when DCG closes. Levels
    # within 50 mV of the start are left to the DCG edge.
    set rows {}
    set delays {}
    foreach conversion $conversions {
        dict with conversion {
            set top [expr {$x0 - $trip}]
            set end [expr {$k4 - 4 * $period + $window_end * $period}]
            for {set level 0.0} {$level < $top - 0.05} {set level [expr {$level + 0.025}]} {
                set time [lindex [crossings $times $xs [expr {$trip + $level}] $k4 $end] 0 0]
                if {$time ne ""} {
                    lappend rows [list [expr {$time - $k4}] 1.0 $top [expr {$top ** 2}] $level [expr {$level ** 2}]]
                }
            }
            if {$cross ne "" && !$late} {
                lappend delays [expr {$fall - $cross}]
            }
        }
    }
    if {[llength $delays] == 0} {
        error "$name: no ramp trips within its window, so the detector's delay is not measured"
    }
    lassign [least_squares $rows "$name ramp"] lag linear square level_linear level_square
    set ramp_error 0.0
    foreach row $rows {
        lassign $row time one top squares level level_squares
        set error [expr {abs($time - $lag - $linear * $top - $square * $squares - $level_linear * $level - $level_square * $level_squares)}]
        set ramp_error [expr {max($ramp_error, $error)}]
    }

    # Where four ramps or more trip, fit the trips alone, which the levels
    # above would pull by some ps
    set trips [lsearch -all -inline -real -index 4 $rows 0.0]
    set from_trips [expr {[llength $trips] >= 4}]
    if {$from_trips} {
        lassign [least_squares [lmap row $trips {lrange $row 0 3}] "$name trips"] lag linear square
    }
    set trip_error 0.0
    foreach row $trips {
        lassign $row time one top squares
        set trip_error [expr {max($trip_error, abs($time - $lag - $linear * $top - $square * $squares))}]
    }
    set detector [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set rise [expr {[tcl::mathop::+ {*}[lmap conversion $conversions {dict get $conversion rise}]] / [llength $conversions]}]

    # Drift of the bias: the repeated first input
    set first [lindex $conversions 0]
    set again [lindex $conversions end]
    if {[dict get $first input] != [dict get $again input] || [dict get $first cross] eq "" || [dict get $again cross] eq ""} {
        set drift 0.0
    } else {
        set drift [expr {[dict get $again cross] - [dict get $first cross]}]
    }

    # Ring edges and the delay from TIN's fall to the freeze
    set edge_lists {}
    set stops {}
    foreach conversion $conversions {
        if {[dict get $conversion ring]} {
            lappend edge_lists [dict get $conversion edges]
            if {![dict get $conversion late]} {
                lappend stops [list [expr {[dict get $conversion fall] - [dict get $conversion rise]}] \
                    [llength [dict get $conversion edges]]]
            }
        }
    }
    if {[llength $stops] == 0} {
        error "$name: no conversion shows where the ring freezes"
    }
    lassign [ring_fit $edge_lists] ring_first steps ring_error
    lassign [ring_stop $stops $ring_first $steps] stop_rise stop_fall stop_conflict

    set prefix [expr {$mode ? "precise" : "fast"}]
    set result [dict create supply $supply trip $trip \
        ${prefix}_gain $gain ${prefix}_share $share ${prefix}_lag $lag ${prefix}_linear $linear \
        ${prefix}_square $square ${prefix}_detector $detector ${prefix}_rise $rise \
        ${prefix}_ring_first $ring_first ${prefix}_ring_stop_rise $stop_rise ${prefix}_ring_stop_fall $stop_fall \
        ${prefix}_start_error $start_error ${prefix}_ramp_error $ramp_error ${prefix}_trip_error $trip_error ${prefix}_from_trips $from_trips ${prefix}_slope [expr {-1.0 / $level_linear}] ${prefix}_ring_error $ring_error \
        ${prefix}_stop_conflict $stop_conflict ${prefix}_drift $drift ${prefix}_tripped [llength $delays]]
    for {set i 0} {$i < 10} {incr i} {
        dict set result ${prefix}_ring_step$i [lindex $steps $i]
    }
    return $result
}

# Deck of the noise bench, with its spectra written to a folder of their own
proc model::noise_deck {corner} {
    variable root
    set folder [file join [file normalize [dict get $corner folder]] model_noise]
    file mkdir $folder
    if {![regexp -line {^\.temp\s+(\S+)} [measure::slurp [dict get $corner header]] -> temperature]} {
        error "no temperature in [dict get $corner header]"
    }
    set body [split [measure::slurp [file join $root benches noise.sp]] \n]
    set lines [list "* spotvolt model, noise" \
        ".include \"[file normalize [dict get $corner header]]\"" \
        ".include \"[file normalize [dict get $corner netlist]]\""]

    # Keep the corner's supplies: the deck's own .param line would override them
    foreach line [lrange $body 1 end] {
        if {[regexp {^\s*\.param\s} $line]} {
            continue
        }
        if {[regexp {^\s*\.endc} $line]} {
            lappend lines "echo \"model_noise $folder $temperature\""
        }
        lappend lines [string map [list "wrdata noise_" "wrdata $folder/noise_"] $line]
    }
    return [join $lines \n]
}

# Decks of the block runs at the corner's supply, as {name text ...}
proc model::decks {corner} {
    set supply [dict get $corner supply]
    return [list \
        model_precise [front_deck $corner 1 $supply model_precise] \
        model_fast [front_deck $corner 0 $supply model_fast] \
        model_noise [noise_deck $corner]]
}

# Precise-mode front-end decks at the ends of the supply range that differ
# from the corner's own supply, as {name text ...}
proc model::supply_decks {corner} {
    set decks {}
    foreach {name supply} {model_low 1.08 model_high 1.32} {
        if {abs($supply - [dict get $corner supply]) > 1e-6} {
            lappend decks $name [front_deck $corner 1 $supply $name]
        }
    }
    return $decks
}

# Input-referred noise of each mode in volts, from the noise run and the noise bench's own post script
proc model::noise {text} {
    variable root
    if {![regexp -line {^model_noise (\S+) (\S+)$} $text -> folder temperature]} {
        error "model_noise: no folder in its log"
    }
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec tclsh [file join $root scripts noise_post.tcl] $folder $temperature 2>@1} output]} {
        error "model_noise: $output"
    }
    set result {}
    foreach {figure key} {input_mv precise_noise fast_input_mv fast_noise} {
        if {![regexp -line "^$figure = (\\S+)$" $output -> value]} {
            error "model_noise: no $figure in '$output'"
        }
        dict set result $key [expr {1e-3 * [measure::number $value $figure]}]
    }
    return $result
}

# Parameters of the model from the logs of the block runs {name text ...}
proc model::parameters {logs} {
    foreach name {model_fast model_precise model_noise} {
        if {![dict exists $logs $name]} {
            error "no log of $name"
        }
    }
    set fast [front model_fast [dict get $logs model_fast]]
    set precise [front model_precise [dict get $logs model_precise]]
    if {abs([dict get $fast supply] - [dict get $precise supply]) > 1e-9} {
        error "the fast and precise runs have different supplies"
    }
    if {abs([dict get $fast trip] - [dict get $precise trip]) > 1e-4} {
        error "the fast and precise runs find trips of [dict get $fast trip] and [dict get $precise trip] V"
    }
    return [dict merge $fast $precise [noise [dict get $logs model_noise]]]
}

# Parameters with the precise mode taken from a run at another supply
proc model::at_supply {parameters name text} {
    set other [front $name $text]
    if {[dict exists $other fast_gain]} {
        error "$name is not a precise-mode run"
    }
    return [dict merge $parameters $other]
}

# Names that the model reads, each as a plusarg
proc model::plusargs {parameters} {
    set names {supply trip}
    foreach mode {fast precise} {
        foreach name {gain share lag linear square detector rise noise ring_first ring_stop_rise ring_stop_fall} {
            lappend names ${mode}_$name
        }
        for {set i 0} {$i < 10} {incr i} {
            lappend names ${mode}_ring_step$i
        }
    }
    set arguments {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "the model has no parameter $name"
        }
        lappend arguments [format "+%s=%.12g" $name [measure::number [dict get $parameters $name] $name]]
    }
    return $arguments
}

# Run the model in Icarus on a list of inputs, as {code valid over} per input
proc model::run {folder parameters mode inputs noisy seed} {
    variable root
    variable runs
    variable compiled
    set compiled_path [file join $folder spotvolt_model.vvp]
    if {![info exists compiled($compiled_path)]} {
        set compiled($compiled_path) 1
        exec iverilog -g2012 -s spotvolt_model_tb -o $compiled_path \
            [file join $root model spotvolt_model.sv] [file join $root model spotvolt_model_tb.sv] 2>@1
    }
    incr runs
    set input_path [file join $folder model_inputs_$runs.txt]
    set code_path [file join $folder model_codes_$runs.txt]
    set handle [open $input_path w]
    foreach input $inputs {
        puts $handle [format %.9f [measure::number $input "an input"]]
    }
    close $handle
    file delete $code_path
    set arguments [list +inputs=$input_path +codes=$code_path +mode=$mode +seed=$seed {*}[plusargs $parameters]]
    if {!$noisy} {
        lappend arguments +quiet
    }
    if {[catch {exec vvp -n $compiled_path {*}$arguments 2>@1} output]} {
        error "the model failed: $output"
    }
    set words {}
    foreach line [split [string trim [measure::slurp $code_path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "the model wrote '$line'"
        }
        lappend words [lmap field $fields {expr {int([measure::number $field "a model output"])}}]
    }
    if {[llength $words] != [llength $inputs]} {
        error "the model converted [llength $words] of [llength $inputs] inputs"
    }
    return $words
}

# Codes of the model with its noise off, as {code valid over} per input
proc model::codes {folder parameters mode inputs} {
    return [run $folder $parameters $mode $inputs 0 1]
}

# Even inputs from one end of the span to the other
proc model::ramp {count} {
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend inputs [expr {0.1 + 0.8 * $i / ($count - 1)}]
    }
    return $inputs
}

# Coherent tone of a number of cycles at -0.5 dBFS on the span 0.1 to 0.9 V
proc model::tone {count cycles} {
    set amplitude [expr {0.4 * 10 ** (-0.5 / 20)}]
    set inputs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend inputs [expr {0.5 + $amplitude * sin(2 * acos(-1) * $cycles * $i / $count)}]
    }
    return $inputs
}

# Correction from code to input: a polynomial fitted on a ramp, as
# {centre scale coefficients}, over the codes that are in range
proc model::fit_correction {inputs words order} {
    set codes {}
    set xs {}
    foreach input $inputs word $words {
        lassign $word code valid over
        if {$valid && !$over} {
            lappend codes $code
            lappend xs $input
        }
    }
    if {[llength $codes] < $order + 2} {
        error "correction: [llength $codes] codes in range, at least [expr {$order + 2}] needed"
    }
    set low [tcl::mathfunc::min {*}$codes]
    set high [tcl::mathfunc::max {*}$codes]
    if {$high == $low} {
        error "correction: every code is $low"
    }
    set centre [expr {($high + $low) / 2.0}]
    set scale [expr {($high - $low) / 2.0}]
    set zs [lmap code $codes {expr {($code - $centre) / $scale}}]
    return [list $centre $scale [fit_polynomial $zs $xs $order]]
}

# Input that a corrected code stands for
proc model::correct {correction code} {
    lassign $correction centre scale coefficients
    return [polynomial $coefficients [expr {($code - $centre) / $scale}]]
}

# Input that a code stands for on the ideal line of the charge-sharing
# converter: x starts at VDD less half the input and falls to the trip at the
# ramp's own slope at the trip, with no delay, one mean ring step a code
proc model::ideal {parameters mode code} {
    set prefix [expr {$mode ? "precise" : "fast"}]
    set step 0.0
    for {set i 0} {$i < 10} {incr i} {
        set step [expr {$step + [dict get $parameters ${prefix}_ring_step$i] / 10.0}]
    }
    set slope [dict get $parameters ${prefix}_slope]
    return [expr {2.0 * ([dict get $parameters supply] - [dict get $parameters trip] - (4095 - $code) * $step * $slope)}]
}

# Offset at 0.1 V in volts and gain error as a fraction, from the
# least-squares line of estimates against inputs
proc model::offset_gain {inputs estimates} {
    lassign [measure::fit_line $inputs $estimates] slope intercept
    return [list [expr {$slope * 0.1 + $intercept - 0.1}] [expr {$slope - 1.0}]]
}
