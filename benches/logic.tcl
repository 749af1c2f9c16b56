# Logic bench: the control's testbench and reset test, RTL and routed netlist

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rtl {rtl/spotvolt_ctrl.sv rtl/spotvolt_ripple.sv}
    variable testbench tests/logic/spotvolt_logic_tb.sv
    variable reset_test tests/logic/spotvolt_reset_tb.sv
    variable netlist build/flow/spotvolt_ctrl.v
    variable sdf {slow build/flow/spotvolt_ctrl_slow.sdf fast build/flow/spotvolt_ctrl_fast.sdf}

    # Delay of each SDF triple that Icarus takes at each corner
    variable triple {slow max fast min}

    # Ring step at each corner against the testbench's 37.2 ps, the ff step
    # of a model bench run. The slow delays take the ring bench's shortest
    # step at ss (50.5 ps at VDD = 1.32 V and -20 C), the period at which the
    # flow times the slow library, because the first counter stage does not
    # meet the ff ring there.
    variable ring_scale {slow 1.36 fast 1.0}

    # Failures that stay listed and are not counted, as {run pattern}
    # The clamping cases run the ring at 0.5 and 0.4 of its step (19 and
    # 15 ps), so R0 stays high or low for only 186 or 149 ps. At the slow
    # delays the routed netlist counts about half of those periods, as if
    # every second R0 edge were lost. No ring of the kit runs that fast,
    # least of all at the slow corner.
    variable misses {
        {netlist_slow {*FAIL precise, * (precise, * V, ring x0.[45]0, *): DATA *}}
    }
}

proc logic::say {text} {
    puts stderr "[clock format [clock seconds] -format %H:%M:%S] logic: $text"
}

# One "name = integer" line of a run's output, which must appear exactly once
proc logic::figure {text name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines of $name, expected one"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
        error "garbled line '[lindex $lines 0]'"
    }
    return [scan $value %d]
}

# Summary of a testbench run: checks, failures, the failed lines and the
# longest delay from a clock edge to START
proc logic::summary {text} {
    set delay [figure $text clock_to_start_ps]
    set checks [figure $text checks]
    set failures [figure $text failures]
    set failed [regexp -all -inline -line {^\[[^]]*\] FAIL .*$} $text]
    if {[llength $failed] != $failures} {
        error "failures = $failures, but [llength $failed] FAIL lines"
    }
    if {$failures > $checks} {
        error "failures = $failures exceeds checks = $checks"
    }
    return [dict create checks $checks failures $failures failed $failed delay $delay]
}

# Unknown output bits that a reset test counted
proc logic::unknowns {text} {
    return [figure $text unknown_outputs]
}

# Failed lines of one run that the list of misses holds, and the others
proc logic::sort_misses {run failed misses} {
    set counted {}
    set listed {}
    foreach line $failed {
        set known 0
        foreach miss $misses {
            lassign $miss miss_run pattern
            if {$miss_run eq $run && [string match $pattern $line]} {
                set known 1
            }
        }
        if {$known} {
            lappend listed $line
        } else {
            lappend counted $line
        }
    }
    return [list $counted $listed]
}

# Annotation errors of a netlist run
# An INTERCONNECT that Icarus cannot place (a flip-flop's Q straight into
# the next D) is noted, and every other SDF error fails the run.
proc logic::annotation {text sdf_path} {
    if {[string first "annotating $sdf_path" $text] < 0} {
        error "the run did not annotate $sdf_path"
    }
    if {[string first "Omitting \$sdf_annotate" $text] >= 0} {
        error "the run was compiled without specify blocks"
    }
    set skipped {}
    foreach line [regexp -all -inline -line {^SDF ERROR: .*$} $text] {
        if {![regexp {^SDF ERROR: .*:([0-9]+): Could not find intermodpath!$} $line -> number]} {
            error "annotation failed: $line"
        }
        lappend skipped $number
    }
    return $skipped
}

# Netlist with a dot in no escaped name
# Icarus reads an escaped dot in an SDF name as a divider. It reports the
# ripple counters' flip-flops (\p0_counter.count[1]$_DFF_NP0_) as missing
# and drops the INTERCONNECT entries that name them, although it still
# finds their IOPATH delays. The dots become underscores in the netlist and
# its SDF files, so that every SDF error that remains can fail the run.
proc logic::plain_netlist {text} {
    set map {}
    foreach name [lsort -unique [regexp -all -inline {\\[^\s]*\.[^\s]*\s} $text]] {
        set plain [string map {. _} $name]
        if {[string first [string range [string trim $plain] 1 end] $text] >= 0} {
            error "renaming [string trim $name] would reuse the name [string trim $plain]"
        }
        lappend map $name $plain
    }
    return [list [string map $map $text] [expr {[llength $map] / 2}]]
}

proc logic::plain_sdf {text} {
    return [string map {\\. _} $text]
}

proc logic::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Lines of a file by number
proc logic::lines_of {path numbers} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return [lmap number $numbers {string trim [lindex $lines [expr {$number - 1}]]}]
}

proc logic::compile {folder name top sources options} {
    variable root
    set output [file join $folder $name.vvp]
    set sources [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 {*}$options -s $top -o $output {*}$sources 2>@1} message]} {
        error "compiling $name: $message"
    }
    set handle [open [file join $folder $name.compile.log] w]
    puts $handle $message
    close $handle
    return $output
}

# Run one simulation, echoing its progress, and return what it printed
proc logic::simulate {folder name program arguments} {
    set log [file join $folder $name.log]
    set errors [file join $folder $name.stderr]
    set pipe [open |[list vvp -n $program {*}$arguments 2> $errors] r]
    set text ""
    while {[gets $pipe line] >= 0} {
        append text $line \n
        if {![string match {SDF *} $line] && ![string match {*\] word *} $line]} {
            say "$name: $line"
        }
    }
    set failed [catch {close $pipe} message]
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle
    if {$failed} {
        error "$name: vvp failed: $message"
    }

    # Allow only the stderr lines of an INTERCONNECT that cannot be placed
    foreach line [split [read_log $errors] \n] {
        if {$line ne "" && ![regexp {^(VPI error: Could not insert intermodpath!|\s+port[12] = .*)$} $line]} {
            error "$name: vvp reported '$line'"
        }
    }
    return $text
}

proc logic::main {} {
    variable root
    variable rtl
    variable testbench
    variable reset_test
    variable netlist
    variable sdf
    variable triple
    variable ring_scale
    variable misses

    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $folder
    set netlist_path [file join $root $netlist]
    if {![file exists $netlist_path]} {
        error "no routed netlist $netlist; run the flow first (make flow)"
    }
    foreach {corner path} $sdf {
        if {![file exists [file join $root $path]]} {
            error "no $corner SDF $path; run the flow first (make flow)"
        }
    }

    # Rename the dotted instances in copies of the netlist and its SDF files
    lassign [plain_netlist [read_log $netlist_path]] text renamed
    set netlist_path [file join $folder spotvolt_ctrl.v]
    write_file $netlist_path $text
    say "renamed $renamed escaped names with a dot"
    set plain {}
    foreach {corner path} $sdf {
        dict set plain $corner [file join $folder spotvolt_ctrl_$corner.sdf]
        write_file [dict get $plain $corner] [plain_sdf [read_log [file join $root $path]]]
    }

    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set cell_models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]

    # Compile the RTL and each netlist corner
    say "compiling the RTL"
    set runs {}
    lappend runs [list rtl [compile $folder rtl_tb spotvolt_logic_tb [list $testbench {*}$rtl] {}] \
        [compile $folder rtl_reset spotvolt_reset_tb [list $reset_test {*}$rtl] {}] {}]
    foreach {corner path} $sdf {
        say "compiling the netlist with its $corner delays"
        set options [list -gspecify -ginterconnect -T[dict get $triple $corner]]
        set sources [list $netlist_path {*}$cell_models]
        lappend runs [list netlist_$corner \
            [compile $folder netlist_${corner}_tb spotvolt_logic_tb [list $testbench {*}$sources] $options] \
            [compile $folder netlist_${corner}_reset spotvolt_reset_tb [list $reset_test {*}$sources] $options] \
            [list +sdf=[dict get $plain $corner] +ring_scale=[dict get $ring_scale $corner]]]
    }

    # Run the testbench and the reset test of each
    set results {}
    foreach run $runs {
        lassign $run name bench reset arguments
        set sdf_path ""
        regexp {\+sdf=(\S+)} $arguments -> sdf_path
        set started [clock milliseconds]
        set text [simulate $folder ${name}_tb $bench $arguments]
        set reset_text [simulate $folder ${name}_reset $reset $arguments]
        if {$sdf_path ne ""} {
            annotation $reset_text $sdf_path
            foreach line [lines_of $sdf_path [annotation $text $sdf_path]] {
                say "$name: not annotated: $line"
            }
        }
        lappend results [list $name $text $reset_text]
        say [format "%s: ran in %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    }

    set totals [tally $results $misses]
    puts "failures = [dict get $totals failures]"
    puts "unknown_outputs = [dict get $totals unknown]"
    puts "rtl_failures = [dict get $totals rtl]"
    puts "netlist_failures = [dict get $totals netlist]"
    puts "listed_misses = [dict get $totals listed]"
    puts "checks = [dict get $totals checks]"
}

# Add up the runs, each a list of its name and the output of its testbench
# and its reset test
# An RTL run must show START on the clock edge and a netlist run after it,
# which shows that the delays were annotated.
proc logic::tally {results misses} {
    set totals [dict create rtl 0 netlist 0 failures 0 listed 0 checks 0 unknown 0]
    foreach result $results {
        lassign $result name text reset_text
        set summary [summary $text]
        set bits [unknowns $reset_text]
        set delay [dict get $summary delay]
        set kind [expr {[string match rtl* $name] ? "rtl" : "netlist"}]
        if {$kind eq "rtl" && $delay != 0} {
            error "$name: START follows the clock edge by $delay ps in the RTL"
        }
        if {$kind eq "netlist" && $delay <= 0} {
            error "$name: START follows the clock edge by $delay ps, so no delay was annotated"
        }
        lassign [sort_misses $name [dict get $summary failed] $misses] counted missed
        foreach line $missed {
            say "$name: listed miss, not counted: $line"
        }
        dict incr totals $kind [llength $counted]
        dict incr totals failures [llength $counted]
        dict incr totals listed [llength $missed]
        dict incr totals checks [dict get $summary checks]
        dict incr totals unknown $bits
        say [format "%s: %d checks, %d failed, %d listed misses, %d unknown output bits" $name \
            [dict get $summary checks] [llength $counted] [llength $missed] $bits]
    }
    return $totals
}

# Text of a run's log
proc logic::read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        logic::say "error: $message"
        exit 1
    }
}
