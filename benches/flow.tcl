# Routed control: violations, slack and area

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable run build/flow
    variable orfs build/flow/%s/ihp-sg13g2/spotvolt_ctrl/base
    variable sdc flow/constraint.sdc
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }

    proc say {message} {
        puts stderr "flow: $message"
    }

    proc read_text {path} {
        if {![file isfile $path]} {
            error "no file $path; run the flow first (make flow)"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    # Accept a plain decimal number only
    proc number {text what} {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text] || abs($text) > 1e6} {
            error "unreadable $what '$text'"
        }
        return [expr {double($text)}]
    }

    # Violations in the detailed router's DRC report
    # The report is empty when routing is clean. Each violation has a type line,
    # a line of its sources and a line with its box, and nothing else may stand
    # in it.
    proc drc_violations {text} {
        set count 0
        set expect type
        foreach line [split $text \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            switch -regexp -- $line {
                {^violation type: \S} {
                    if {$expect ne "type"} {
                        error "route report: violation without its box before '$line'"
                    }
                    incr count
                    set expect sources
                }
                {^\s+srcs: } {
                    if {$expect ne "sources"} {
                        error "route report: sources out of place '$line'"
                    }
                    set expect box
                }
                {^\s+bbox = \(} {
                    if {$expect ni {sources box}} {
                        error "route report: box out of place '$line'"
                    }
                    set expect type
                }
                default {
                    error "route report: unread line '$line'"
                }
            }
        }
        if {$expect ne "type"} {
            error "route report: the last violation has no box"
        }
        return $count
    }

    # Last count of one kind in a flow log, which must have one
    proc last_count {text pattern what} {
        set counts [regexp -all -inline -line $pattern $text]
        if {[llength $counts] == 0} {
            error "no $what in the route log"
        }
        return [lindex $counts end]
    }

    # DRC and antenna violations left after detailed routing
    # The report's count must agree with the router's own last count.
    proc route_violations {report log} {
        set drc [drc_violations [read_text $report]]
        set text [read_text $log]
        set logged [last_count $text {Number of violations = ([0-9]+)\.$} "violation count"]
        if {$logged != $drc} {
            error "route report holds $drc violations, its log $logged"
        }
        set antenna [last_count $text {\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} "antenna count"]
        return [dict create drc $drc antenna $antenna]
    }

    # Figures of one timing session's output
    # Each of these lines must appear exactly once, and any other line, such as
    # a warning of the timer, fails the session.
    proc session_figures {text} {
        foreach line [split $text \n] {
            if {$line ne "" && ![regexp {^(worst slack (max|min)|core box|cell (area|count)|unclocked registers|clock \S+ period) } $line]} {
                error "timing session: unread line '$line'"
            }
        }
        set patterns {
            setup {^worst slack max (\S+)$}
            hold {^worst slack min (\S+)$}
            core {^core box (.*)$}
            cell_area {^cell area (\S+)$}
            cell_count {^cell count (\S+)$}
            unclocked {^unclocked registers (\S+)$}
        }
        set figures {}
        foreach {name pattern} $patterns {
            set found [regexp -all -inline -line $pattern $text]
            if {[llength $found] != 2} {
                error "timing session: [expr {[llength $found] / 2}] lines for $name"
            }
            dict set figures $name [lindex $found 1]
        }
        foreach name {setup hold cell_area} {
            dict set figures $name [number [dict get $figures $name] $name]
        }
        foreach name {cell_count unclocked} {
            if {![string is digit -strict [dict get $figures $name]]} {
                error "unreadable $name '[dict get $figures $name]'"
            }
        }
        dict set figures core [box_area [dict get $figures core]]
        foreach {line clock period} [regexp -all -inline -line {^clock (\S+) period (\S+)$} $text] {
            dict set figures period $clock [number $period "$clock period"]
        }
        if {![dict exists $figures period] || [regexp -all -line {^clock } $text] != [dict size [dict get $figures period]]} {
            error "timing session: unread clock lines"
        }
        return $figures
    }

    # Area of a box given as x0 y0 x1 y1 in um
    proc box_area {box} {
        if {[llength $box] != 4} {
            error "unreadable core box '$box'"
        }
        lassign [lmap value $box {number $value "core box"}] x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "empty core box '$box'"
        }
        return [expr {($x1 - $x0) * ($y1 - $y0)}]
    }

    # Lower of the setup and hold slack
    proc worst {figures} {
        return [expr {min([dict get $figures setup], [dict get $figures hold])}]
    }

    # Timing session at one library corner alone
    proc session_script {corner folder} {
        variable run
        variable sdc
        variable libraries
        set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
            [dict get $libraries $corner]]
        return [string map [list @LIBERTY@ $liberty @RUN@ $run @SDC@ $sdc @FOLDER@ $folder @CORNER@ $corner] {
read_liberty @LIBERTY@
read_db @RUN@/spotvolt_ctrl.odb
read_spef @RUN@/spotvolt_ctrl.spef
set ::clock_tree_built 1
read_sdc @SDC@

# Record the clocks and the worst paths
set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        incr unclocked
    }
}
report_clock_properties > @FOLDER@/clocks_@CORNER@.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > @FOLDER@/setup_@CORNER@.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > @FOLDER@/hold_@CORNER@.rpt

# Print the figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "unclocked registers $unclocked"
foreach clock [get_clocks *] {
    puts "clock [get_name $clock] period [format %.4f [get_property $clock period]]"
}
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
puts "core box [expr {[$core xMin] / $micron}] [expr {[$core yMin] / $micron}] [expr {[$core xMax] / $micron}] [expr {[$core yMax] / $micron}]"
set area 0.0
set count 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || ![string match CORE* [$master getType]]} {
        continue
    }
    set area [expr {$area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
    incr count
}
puts "cell area [format %.2f $area]"
puts "cell count $count"
}]
    }

    # Run one corner and read its figures
    proc time_corner {corner folder} {
        set script [file join $folder timing_$corner.tcl]
        set log [file join $folder timing_$corner.log]
        set handle [open $script w]
        puts $handle [session_script $corner $folder]
        close $handle
        say "OpenROAD timing at the $corner library"
        if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script >$log 2>@1} message]} {
            error "timing session at $corner failed: $message (log $log)"
        }
        return [session_figures [read_text $log]]
    }

    proc main {} {
        variable root
        variable run
        variable orfs
        cd $root
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set folder [file normalize $::env(SIGNOFF_DIR)]
        file mkdir $folder
        foreach product {spotvolt_ctrl.odb spotvolt_ctrl.spef} {
            if {![file isfile [file join $run $product]]} {
                error "no routed design [file join $run $product]; run the flow first (make flow)"
            }
        }

        say "route report"
        set violations [route_violations [file join [format $orfs reports] 5_route_drc.rpt] \
            [file join [format $orfs logs] 5_2_route.log]]

        foreach corner {slow fast} {
            set figures($corner) [time_corner $corner $folder]
            say [format "%s: setup %.4f ns, hold %.4f ns" $corner \
                [dict get $figures($corner) setup] [dict get $figures($corner) hold]]
            if {[dict get $figures($corner) unclocked] > 0} {
                error "[dict get $figures($corner) unclocked] registers without a clock at $corner"
            }
        }

        puts "route_violations = [expr {[dict get $violations drc] + [dict get $violations antenna]}]"
        puts "drc_violations = [dict get $violations drc]"
        puts "antenna_violations = [dict get $violations antenna]"
        foreach corner {slow fast} {
            puts [format "slack_%s_ns = %.4f" $corner [worst $figures($corner)]]
            puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $figures($corner) setup]]
            puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $figures($corner) hold]]
            foreach clock {clk r0 r3} {
                puts [format "period_%s_%s_ns = %.4f" $clock $corner [dict get $figures($corner) period $clock]]
            }
        }
        # Core area of the placed rows, not the cells' own area
        puts [format "core_area_um2 = %.1f" [dict get $figures(slow) core]]
        puts [format "cell_area_um2 = %.1f" [dict get $figures(slow) cell_area]]
        puts "cell_count = [dict get $figures(slow) cell_count]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
