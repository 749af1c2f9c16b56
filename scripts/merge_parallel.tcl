# Parallel units of an extracted block merged for simulation
#
# Usage: tclsh scripts/merge_parallel.tcl IN.spice OUT.spice
#
# The kit scales a device's threshold and mobility mismatch by 1/sqrt(m w l), so one
# device of m units draws the spread of its units together.

source [file join [file dirname [info script]] measure.tcl]

namespace eval merge_parallel {}

proc merge_parallel::fail {text} {
    error "merge_parallel: $text"
}

# One MOSFET line as a dict, or "" for any other line
proc merge_parallel::mosfet {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![regexp -nocase {^x} [lindex $words 0]]} {
        return ""
    }
    set model [lindex $words 5]
    if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
        return ""
    }
    set device [dict create name [lindex $words 0] d [lindex $words 1] g [lindex $words 2] \
        s [lindex $words 3] b [lindex $words 4] model $model params {}]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            fail "cannot read '$word' in: $line"
        }
        dict set device params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $device params $key]} {
            fail "no $key in: $line"
        }
    }
    if {[dict exists $device params m] && [dict get $device params m] != 1} {
        fail "a device with m already set: $line"
    }
    return $device
}

# A SPICE number with its scale letter, in SI units
proc merge_parallel::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?$} $text -> number scale]} {
        fail "cannot read the number '$text'"
    }
    if {![string is double -strict $number]} {
        fail "cannot read the number '$text'"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {$number * $factor}]
}

proc merge_parallel::merge {in out} {
    set lines [split [measure::slurp $in] \n]
    if {[lsearch -regexp $lines {^\s*\.subckt\s}] < 0 || [lsearch -regexp $lines {^\s*\.ends}] < 0} {
        fail "$in holds no subcircuit"
    }
    if {[lsearch -regexp $lines {^\+}] >= 0} {
        fail "$in has continuation lines, which this script does not read"
    }

    # Group units by model, size, gate, body and both ends in either order.
    # A MOSFET with its four terminals on one net only loads that net, so it is
    # dropped, as LVS drops it. Other lines (wiring, resistors, MIM units with
    # mismatch of their own) stay as they are.
    set kept {}
    set groups {}
    set units 0
    set dummies 0
    foreach line $lines {
        set device [mosfet $line]
        if {$device eq ""} {
            lappend kept $line
            continue
        }
        incr units
        dict with device {}
        if {$d eq $g && $g eq $s && $s eq $b} {
            incr dummies
            continue
        }
        set ends [lsort [list $d $s]]
        set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        set key [list $model $g $b {*}$ends [value [dict get $params w]] [value [dict get $params l]] $ng]
        if {![dict exists $groups $key]} {
            lappend kept "@$key"
        }
        dict lappend groups $key $device
    }

    # Write one device for each group where its first unit stood, with the mean
    # junction areas and perimeters, so that m times them is the units' total
    set result {}
    foreach line $kept {
        if {[string index $line 0] ne "@"} {
            lappend result $line
            continue
        }
        set members [dict get $groups [string range $line 1 end]]
        set first [lindex $members 0]
        set count [llength $members]
        set words [list [dict get $first name] [dict get $first d] [dict get $first g] [dict get $first s] \
            [dict get $first b] [dict get $first model]]
        dict for {key text} [dict get $first params] {
            if {$key in {as ad ps pd} && $count > 1} {
                set total 0.0
                foreach member $members {
                    # A unit drawn the other way round has its drain where the first has its source
                    set own $key
                    if {[dict get $member d] ne [dict get $first d]} {
                        set own [dict get {as ad ad as ps pd pd ps} $key]
                    }
                    if {![dict exists $member params $own]} {
                        fail "a unit of [dict get $first name] has no $own"
                    }
                    set total [expr {$total + [value [dict get $member params $own]]}]
                }
                set text [format %.6g [expr {$total / $count}]]
            }
            lappend words $key=$text
        }
        if {$count > 1} {
            lappend words m=$count
        }
        lappend result [join $words " "]
    }
    set handle [open $out w]
    puts $handle "* Written by scripts/merge_parallel.tcl from $in: parallel units merged"
    puts -nonewline $handle [join $result \n]
    close $handle
    puts stderr [format "merge_parallel: %s: %d MOSFET units, %d shorted dummies dropped, %d devices written" \
        [file tail $in] $units $dummies [dict size $groups]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_parallel.tcl IN.spice OUT.spice"
        exit 2
    }
    if {[catch {merge_parallel::merge {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
