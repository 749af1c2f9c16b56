# Whole-channel testbench decks

source [file join [file dirname [info script]] measure.tcl]

namespace eval channel {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 6.25e-9
    variable edge 100e-12
    variable method trap
    variable max_step 1n
    # Transfer's codes are held to the model within a few ring steps, so its decks
    # tighten the charge tolerance below the few fC that a ring stage moves.
    # 3e-16 saves about a fifth of the CPU time but reads 2 codes from chgtol
    # 1e-17 at ff, and 1e-15 reads 2 codes off at tt (design review, K5)
    variable accurate "chgtol=1e-16"
}

# Report progress on stderr, which the sign-off tool does not parse
proc channel::say {text} {
    puts stderr "[clock format [clock seconds] -format %H:%M:%S] $text"
}

# Corner of a sign-off run, as a dict of folder, header, netlist, supply and logic
proc channel::corner {bench} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set; run this bench through signoff"
            exit 2
        }
    }
    set supply $::env(SIGNOFF_VDD)
    return [dict create folder $::env(SIGNOFF_DIR) header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) \
        supply $supply logic [expr {[info exists ::env(SIGNOFF_VDIG)] ? $::env(SIGNOFF_VDIG) : $supply}]]
}

# Clock cycles in one conversion
proc channel::cycles {mode} {
    return [expr {$mode ? 32 : 8}]
}

# Conversion length in seconds
proc channel::conversion {mode} {
    variable period
    return [expr {[cycles $mode] * $period}]
}

# Time of conversion 0 when RST_N is released at a time between clock edges.
# EN and MODE are set before; the control starts five clock edges later.
proc channel::first_start {release} {
    variable period
    return [expr {(ceil(($release - 50e-12) / $period) + 4) * $period + 50e-12}]
}

# Input steps and word times of a fast staircase from a given conversion on.
# Each input is stepped in cycle 5 of the conversion before, while SIN is open,
# and its word is read one conversion after its window end.
proc channel::staircase {inputs first release} {
    variable period
    set length [conversion 0]
    set start [first_start $release]
    set steps {}
    set samples {}
    set index 0
    foreach input $inputs {
        set begin [expr {$start + ($first + $index) * $length}]
        lappend steps [list [expr {$begin - $length + 5 * $period}] $input]
        lappend samples [expr {$begin + 8 * $period + $length}]
        incr index
    }
    return [list $steps $samples]
}

# PWL text of a logic input from {time level} changes, with real edges
proc channel::logic_pwl {start changes} {
    variable edge
    set points [list 0 [expr {$start ? "{vdig}" : 0}]]
    set level $start
    foreach change $changes {
        lassign $change time next
        if {$next == $level} {
            continue
        }
        lappend points [format %.6g $time] [expr {$level ? "{vdig}" : 0}]
        lappend points [format %.6g [expr {$time + $edge}]] [expr {$next ? "{vdig}" : 0}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# PWL text of the input source from {time volts} steps, 1 ns edges
proc channel::input_pwl {start steps} {
    set points [list 0 $start]
    set volts $start
    foreach step $steps {
        lassign $step time next
        lappend points [format %.5g $time] $volts [format %.5g [expr {$time + 1e-9}]] $next
        set volts $next
    }
    return "pwl([join $points { }])"
}

# Files that define the control: the d_cosim wrapper, the synthesised netlist or
# the flow's routed netlist, both of them on the kit's transistor-level cells
proc channel::control_files {control} {
    variable root
    switch -- $control {
        cosim {
            set files [list [file join $root spice spotvolt_ctrl_cosim.spice]]
            set needed [file join $root build rtl spotvolt_cosim.vvp]
        }
        gates {
            set files [list [file join $root build synth spotvolt_ctrl.spice]]
            set needed [lindex $files 0]
        }
        routed {
            set files [list [file join $root build flow spotvolt_ctrl.spice]]
            set needed [lindex $files 0]
        }
        default {
            error "no control called '$control'"
        }
    }
    foreach file [concat $files [list $needed]] {
        if {![file readable $file]} {
            error "missing $file: run make first"
        }
    }
    return $files
}

# Deck of the whole channel. Options: header, netlist, control, stop, vin
# (start volts and steps), rst_n, en, mode (start level and changes), samples
# (word times), probes (extra measure lines), method, max_step, spice_options
# (further .option settings on the method line)
proc channel::deck {title options} {
    variable root
    set lines [list "* $title"]
    lappend lines ".include \"[file normalize [dict get $options header]]\""
    lappend lines ".include \"[file normalize [dict get $options netlist]]\""
    foreach file [list [file join $root spice spotvolt_analog.spice] [file join $root spice spotvolt.spice]] {
        lappend lines ".include \"$file\""
    }
    # Inline the d_cosim wrapper with the compiled control linked into the run
    # folder, because ngspice lowers the case of a path in sim_args
    foreach file [control_files [dict get $options control]] {
        if {[dict get $options control] eq "cosim"} {
            set text [string map [list {$ROOT/build/rtl/spotvolt_cosim.vvp} ./spotvolt_cosim.vvp] [measure::slurp $file]]
            lappend lines $text
        } else {
            lappend lines ".include \"$file\""
        }
    }
    # Integrate with the whole channel's own method, which overrides the header's
    # The synthesised control stalls the trapezoidal rule on CLK, so it keeps gear
    set cells [expr {[dict get $options control] in {gates routed}}]
    set method [expr {$cells ? "gear" : $channel::method}]
    if {[dict exists $options method]} {
        set method [dict get $options method]
    }
    set max_step [expr {[dict exists $options max_step] ? [dict get $options max_step] : $channel::max_step}]
    set extra [expr {[dict exists $options spice_options] ? " [dict get $options spice_options]" : ""}]
    lappend lines ".option method=$method$extra"

    # KLU runs the few thousand transistors of the synthesised control more than twice as fast
    if {$cells} {
        lappend lines ".include \"$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
        lappend lines ".option klu"
    }

    # Supplies and reference
    lappend lines "" "vsupply vdd 0 {vdd}" "vlogic vddd 0 {vdig}" "iref 0 iref dc 10u"

    # Input through 1 kOhm
    lassign [dict get $options vin] start steps
    lappend lines "vsource vsource 0 [input_pwl $start $steps]" "rsource vsource vin 1k"

    # Clock and logic inputs through 50 Ohm with 100 ps edges
    lappend lines "vclock clock_source 0 pulse(0 {vdig} 0 100p 100p 3.025n 6.25n)" "rclock clock_source clk 50"
    foreach name {rst_n en mode} {
        lassign [dict get $options $name] level changes
        lappend lines "v$name ${name}_source 0 [logic_pwl $level $changes]" "r$name ${name}_source $name 50"
    }

    # Output loads of the next stage
    set outputs {}
    for {set bit 0} {$bit < 12} {incr bit} {
        lappend outputs data$bit
    }
    lappend outputs valid ovr
    foreach node $outputs {
        lappend lines "c$node $node 0 10f"
    }

    lappend lines "xdut vin iref clk rst_n en mode [join $outputs] vdd 0 vddd 0 spotvolt"

    # Words at the sample times
    lappend lines "" ".control" "set num_threads=1" "save [join [lmap node $outputs {string cat v( $node )}]] [dict get $options saves]"
    set grid [expr {[dict exists $options grid] && [dict get $options grid]}]
    lappend lines "tran [expr {$grid ? {6.25n} : {10p}}] [format %.6g [dict get $options stop]] 0 $max_step"

    # Words on the clock grid, just ahead of each rising edge
    if {$grid} {
        lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        lappend lines "linearize [join [lmap node $outputs {string cat v( $node )}]]"
        set wordfile [expr {[dict exists $options wordfile] ? [dict get $options wordfile] : "words.txt"}]
        lappend lines "wrdata $wordfile [join [lmap node $outputs {string cat v( $node )}]]"
        lappend lines "setplot tran1"
    }
    set index 0
    foreach time [dict get $options samples] {
        foreach node $outputs {
            lappend lines "meas tran w${index}_$node find v($node) at=[format %.6g $time]"
        }
        incr index
    }
    foreach line [dict get $options probes] {
        lappend lines $line
    }
    lappend lines "rusage trantime tranpoints traniter" ".endc" ".end"
    return [join $lines \n]
}

# Run ngspice on a deck in a folder; fail on any error
proc channel::simulate {folder name text} {
    return [dict get [simulate_together $folder [list $name $text]] $name]
}

# Run several decks at once, one ngspice process each, and return their logs by name
proc channel::simulate_together {folder jobs} {
    variable root
    # Load the kit's device models where the sign-off tool has not set them up
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set ::env(PDK) ihp-sg13g2
    }
    set link [file join $folder spotvolt_cosim.vvp]
    set compiled [file join $root build rtl spotvolt_cosim.vvp]
    file delete $link
    if {[file exists $compiled]} {
        file link -symbolic $link $compiled
    }

    # Start every run, then wait for all of them
    set commands {}
    foreach {name text} $jobs {
        set handle [open [file join $folder $name.sp] w]
        puts $handle $text
        close $handle
        say "ngspice $name"
        lappend commands "(ngspice -b \"$name.sp\" >\"$name.log\" 2>&1; echo \$? >\"$name.status\"; times >\"$name.times\")"
    }
    set started [clock milliseconds]
    exec sh -c "cd \"$folder\" && { [join $commands { & }] & wait; }" 2>@stderr

    # Check each log
    set logs {}
    foreach {name text} $jobs {
        set log [file join $folder $name.log]
        set status [string trim [measure::slurp [file join $folder $name.status]]]
        set text [measure::slurp $log]
        if {$status ne "0"} {
            error "ngspice failed on $name with status $status (see $log)"
        }
        foreach pattern {{(?m)^\s*(Error|ERROR|Fatal)\b.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$}} {
            if {[regexp $pattern $text line]} {
                error "ngspice reported '[string trim $line]' in $log"
            }
        }
        dict set logs $name $text

        # Report the time of each run, the cost that a whole CI run adds up.
        # ngspice times its analysis by the wall clock, so runs that share a core read longer.
        if {[regexp {Transient analysis time = (\S+)} $text -> seconds] && [regexp {Transient timepoints = (\S+)} $text -> points]} {
            set cpu [cpu_seconds $folder $name]
            say [format "ngspice %s: %.0f s of transient analysis, %s s of CPU, %d time points" $name $seconds $cpu $points]
        }
    }
    say [format "ngspice %s took %.0f s" [join [dict keys $logs] {, }] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $logs
}

# CPU seconds of one run of simulate_together, or "unknown": the second line of
# its subshell's times is its ngspice's CPU time, which a loaded machine does not stretch
proc channel::cpu_seconds {folder name} {
    set times [split [string trim [measure::slurp [file join $folder $name.times]]] \n]
    if {[regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $times 1] -> um us sm ss]} {
        return [format %.0f [expr {60 * $um + $us + 60 * $sm + $ss}]]
    }
    return unknown
}

# Header of a by-hand run at one corner of process, supply and temperature
proc channel::header {path process supply temperature {method gear} {logic ""}} {
    if {$logic eq ""} {
        set logic $supply
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set corner [dict get {tt typ ss wcs ff bcs} $process]
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$corner" \
        ".lib $models/cornerCAP.lib cap_$corner" \
        ".option method=$method" \
        ".temp $temperature" \
        ".param vdd=$supply" \
        ".param vdig=$logic"]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Every leaf netlist in one file, for a by-hand run
proc channel::leaves {path} {
    variable root
    set text ""
    foreach cell {input_switch vtc_core bias detector tdc_ring} {
        append text [measure::slurp [file join $root build xschem $cell.spice]] \n
    }
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Words on the clock grid, as {time code valid over}
proc channel::grid_words {path supply} {
    set rows [split [string trim [measure::slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    set expected [list time]
    for {set bit 0} {$bit < 12} {incr bit} {
        lappend expected v(data$bit)
    }
    lappend expected v(valid) v(ovr)
    if {$names ne $expected} {
        error "$path has the columns '$names'"
    }
    set words {}
    foreach row [lrange $rows 1 end] {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != 15} {
            error "$path has a row of [llength $values] values"
        }
        set bits [lmap volts [lrange $values 1 12] {measure::level $volts $supply}]
        lappend words [list [measure::number [lindex $values 0] "a time"] [measure::word $bits] \
            [measure::level [lindex $values 13] $supply] [measure::level [lindex $values 14] $supply]]
    }
    if {[llength $words] < 2} {
        error "$path holds no words"
    }
    return $words
}

# Words from a log, as {time code valid over} in sample order
proc channel::words {text samples supply} {
    set values {}
    foreach {all name value} [regexp -all -inline -line {^(w\d+_\w+)\s*=\s*(\S+)} $text] {
        dict set values $name $value
    }
    set words {}
    set index 0
    foreach time $samples {
        set bits {}
        for {set bit 0} {$bit < 12} {incr bit} {
            set name w${index}_data$bit
            if {![dict exists $values $name]} {
                error "no value of $name in the log"
            }
            lappend bits [measure::level [dict get $values $name] $supply]
        }
        set flags {}
        foreach flag {valid ovr} {
            if {![dict exists $values w${index}_$flag]} {
                error "no value of w${index}_$flag in the log"
            }
            lappend flags [measure::level [dict get $values w${index}_$flag] $supply]
        }
        lappend words [list $time [measure::word $bits] {*}$flags]
        incr index
    }
    return $words
}

# First time after a start time at which a sampled waveform {time volts}
# crosses a level in one direction, before an end time
proc channel::crossing {rows level direction from to} {
    set previous {}
    foreach row $rows {
        lassign $row time volts
        if {$previous ne ""} {
            lassign $previous t0 v0
            set passed [expr {$direction eq "rise" ? $v0 < $level && $volts >= $level : $v0 > $level && $volts <= $level}]
            if {$passed} {
                set crossing [expr {$t0 + ($level - $v0) * ($time - $t0) / ($volts - $v0)}]
                if {$crossing > $from && $crossing <= $to} {
                    return $crossing
                }
            }
        }
        set previous [list $time $volts]
    }
    error "no $direction through $level V between $from and $to s"
}

# Value of a sampled waveform {time volts} at a time, interpolated
proc channel::value_at {rows time} {
    set previous {}
    foreach row $rows {
        lassign $row t1 v1
        if {$t1 >= $time} {
            if {$previous eq ""} {
                return $v1
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    error "no sample at $time s"
}
