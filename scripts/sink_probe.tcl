# Sink path operating point at the trip

source [file join [file dirname [info script]] channel.tcl]

namespace eval probe {
    # Sink path devices as block, name, type, gate net and channel nets
    variable devices {
        vtc_core MDCG  n dcg_on {x isink}
        vtc_core MDCGP p dcg_b  {x isink}
        vtc_core MDUM  n dcg_b  {vdd isink}
        bias     MS3   n mode_b  {isink drain3}
        bias     MSP3  p mode_on {isink drain3}
        bias     MD3   n mode_on {vdd drain3}
        bias     MC1   n iref    {isink tail1}
        bias     MB1   n gate    {tail1 vss}
        bias     MC3   n iref    {drain3 tail3}
        bias     MB3   n gate    {tail3 vss}
        bias     MRC   n iref    {gate_ref tail_ref}
        bias     MRB   n gate_ref {tail_ref vss}
    }
    variable nodes {x isink drain3 tail1 tail3 iref gate_ref gate}

    # Top-level nets of each instance's ports, in the order of the subcircuit
    variable instances {
        vtc_core {xcore {x c2b pch_b dcg tin isink_core vdd vss}}
        bias {xbias {iref isink mode en vdd vss}}
    }
    variable quantities {ids vth vdss}
    variable off_current 1e-9
}

# Subcircuit ports and transistors of one netlist, as {ports {name {d g s b type} ...}}
proc probe::transistors {text cell} {
    set ports {}
    set found {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside || [llength $words] < 6} {
            continue
        }
        set model [lindex $words 5]
        if {[string index [lindex $words 0] 0] in {X x} && [regexp {^sg13_lv_([np])mos$} $model -> type]} {
            dict set found [string tolower [lindex $words 0]] [list {*}[lrange $words 1 4] $type]
        }
    }
    if {$ports eq ""} {
        error "no subcircuit $cell in the netlist"
    }
    return [list $ports $found]
}

# The one transistor of a given type, gate and channel nets
proc probe::find {found type gate channel} {
    set hits {}
    dict for {name terminals} $found {
        lassign $terminals drain device_gate source body device_type
        if {$device_type eq $type && $device_gate eq $gate &&
                [lsort [list $drain $source]] eq [lsort $channel]} {
            lappend hits $name
        }
    }
    if {[llength $hits] != 1} {
        error "[llength $hits] ${type}fets with gate $gate between [join $channel { and }], one expected"
    }
    return [lindex $hits 0]
}

# Region from the channel voltage, its saturation voltage and the current
proc probe::region {vds vdsat current vgs vth} {
    variable off_current
    foreach {value what} [list $vds Vds $vdsat Vdsat $current Id $vgs Vgs $vth Vth] {
        measure::number $value $what
    }
    if {abs($current) < $off_current} {
        return off
    }
    set region [expr {abs($vds) >= abs($vdsat) ? "sat" : "triode"}]
    if {$vgs < $vth} {
        append region " weak"
    }
    return $region
}

# Net of a subcircuit node as the probe deck names it
proc probe::net {block ports node} {
    variable instances
    lassign [dict get $instances $block] instance pins
    set index [lsearch -exact $ports $node]
    if {$index >= 0} {
        return [lindex $pins $index]
    }
    return $instance.$node
}

# Vectors for every sink path device: {label {vector ...} terminals}
proc probe::plan {netlists} {
    variable devices
    variable instances
    variable quantities
    set plan {}
    foreach {block label type gate channel} $devices {
        lassign [transistors [dict get $netlists $block] $block] ports found
        set name [find $found $type $gate $channel]
        lassign [dict get $found $name] drain gate_net source
        set instance [lindex [dict get $instances $block] 0]
        set vectors {}
        foreach quantity $quantities {
            lappend vectors "@n.$instance.$name.nsg13_lv_${type}mos\[$quantity\]"
        }
        set terminals {}
        foreach node [list $drain $gate_net $source] {
            lappend terminals [net $block $ports $node]
        }
        lappend plan [list $label $type $vectors $terminals]
    }
    return $plan
}

# One row of the table from the terminal voltages and the model's figures
proc probe::row {label type volts ids vth vdss} {
    lassign $volts drain gate source
    if {$type eq "n"} {
        set low [expr {min($drain, $source)}]
        set vds [expr {abs($drain - $source)}]
        set vgs [expr {$gate - $low}]
    } else {
        set high [expr {max($drain, $source)}]
        set vds [expr {abs($drain - $source)}]
        set vgs [expr {$high - $gate}]
    }
    set vth [expr {abs($vth)}]
    set vdss [expr {abs($vdss)}]
    set region [region $vds $vdss $ids $vgs $vth]
    return [format "%-6s %-11s %7.3f %7.3f %7.3f %7.3f %9.3f" $label $region $vds $vdss $vgs $vth \
        [expr {abs($ids) * 1e6}]]
}

# Deck of one 0.1 V conversion in one mode, with the trip and early instants
proc probe::deck {mode header cells plan} {
    set period [expr {$mode eq "fast" ? 50 : 200}]
    set high [expr {$mode eq "fast" ? 24.9 : 99.9}]
    set conversion [expr {$mode eq "fast" ? 1 : 2}]
    set stop [expr {$mode eq "fast" ? 1560 : 1910}]
    set level [expr {$mode eq "fast" ? 0 : "{vdig}"}]
    set saves {v(dcg) v(tin) v(xcore.dcg_on) v(xdetector.trip_b) i(vsink)}
    set probes {}
    foreach entry $plan {
        lassign $entry label type vectors terminals
        foreach vector $vectors {
            lappend saves $vector
            lappend probes $vector
        }
        foreach net $terminals {
            if {"v($net)" ni $probes} {
                lappend probes "v($net)"
            }
            if {"v($net)" ni $saves} {
                lappend saves "v($net)"
            }
        }
    }
    variable nodes
    foreach node $nodes {
        set vector [expr {$node in {x isink iref} ? "v($node)" : "v(xbias.$node)"}]
        if {$vector ni $probes} {
            lappend probes $vector
        }
        if {$vector ni $saves} {
            lappend saves $vector
        }
    }
    set lines [list "spotvolt sink probe, $mode mode" ".include $header" ".include $cells" \
        ".csparam supply={vdd}" ".option reltol=1e-4" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "iref vdd iref 10u" "ven en 0 {vdig}" "vmode mode 0 $level" \
        "vpch pch_b 0 pulse(0 {vdig} 1512.5n 100p 100p [expr {$high + 12.5}]n ${period}n)" \
        "vsin sin 0 pulse({vdig} 0 1515.6n 100p 100p [expr {$high + 9.9}]n ${period}n)" \
        "vsgnd sgnd 0 pulse(0 {vdig} 1518.75n 100p 100p [expr {$high + 6.25}]n ${period}n)" \
        "vstart start 0 pulse(0 {vdig} 1525n 100p 100p ${high}n ${period}n)" \
        "vdcg dcg 0 pulse(0 {vdig} 1525n 100p 100p ${high}n ${period}n)" \
        "vstop stop 0 pulse({vdig} 0 1518.75n 100p 100p [expr {$high + 6.25}]n ${period}n)" \
        "vinput source 0 0.1" "rsource source vin 1k" \
        "xswitch vin c2b sin sgnd vdd vss input_switch" \
        "xcore x c2b pch_b dcg tin isink_core vdd vss vtc_core" \
        "cisolbox isink_core vdd 44f" \
        "vsink isink_core isink 0" \
        "xbias iref isink mode en vdd vss bias" \
        "vdetector x x_detector 0" \
        "xdetector x_detector start stop tin vdd vss detector" \
        "ctin tin 0 10f" \
        ".control" "set num_threads=1" "let half_supply = supply / 2" \
        "save [join $saves { }]" \
        "tran 0.2n ${stop}n" \
        "meas tran t_closed when v(xcore.dcg_on)=\$&half_supply rise=$conversion" \
        "let t_crossed = -1" \
        "meas tran t_crossed when v(xdetector.trip_b)=\$&half_supply fall=1 from=\$&t_closed" \
        "if t_crossed le t_closed" "  echo \"probe_error no trip within the ramp\"" "  quit 1" "end" \
        "let t_early = t_closed + 0.1 * (t_crossed - t_closed)" \
        "let t_trip = t_crossed"]
    set index 0
    foreach vector [list i(vsink) {*}$probes] {
        foreach instant {early trip} {
            lappend lines "meas tran p$index find $vector at=\$&t_$instant" \
                "echo \"probe_value $instant $vector \$&p$index\""
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Values of one run, as {instant {vector value ...} ...}
proc probe::values {text} {
    set values {}
    foreach {- instant vector value} [regexp -all -inline -line {^probe_value (\w+) (\S+) (\S+)$} $text] {
        dict set values $instant $vector [measure::number $value "$vector at the $instant"]
    }
    if {[regexp -line {^probe_error (.*)$} $text -> message]} {
        error $message
    }
    foreach instant {early trip} {
        if {![dict exists $values $instant]} {
            error "no values at the $instant instant"
        }
    }
    return $values
}

# Table of one run at one instant
proc probe::table {plan values instant} {
    set at [dict get $values $instant]
    set rows [list [format "%-6s %-11s %7s %7s %7s %7s %9s" device region Vds Vdsat Vgs Vth Id_uA]]
    foreach entry $plan {
        lassign $entry label type vectors terminals
        set volts {}
        foreach net $terminals {
            lappend volts [dict get $at "v($net)"]
        }
        lassign $vectors ids vth vdss
        lappend rows [row $label $type $volts [dict get $at $ids] [dict get $at $vth] [dict get $at $vdss]]
    }
    variable nodes
    set levels {}
    foreach node $nodes {
        set vector [expr {$node in {x isink iref} ? "v($node)" : "v(xbias.$node)"}]
        lappend levels [format "%s %.3f" $node [dict get $at $vector]]
    }
    lappend rows "nodes (V): [join $levels {, }]"
    return [join $rows \n]
}

proc probe::main {arguments} {
    lassign $arguments corner supply source
    set temperatures {tt 27 ss -20 ff 105}
    set logic {tt 1.2 ss 1.08 ff 1.32}
    if {![dict exists $temperatures $corner] || ![string is double -strict $supply] ||
            $source ni {extracted schematic}} {
        puts stderr "usage: tclsh scripts/sink_probe.tcl tt|ss|ff SUPPLY extracted|schematic"
        exit 2
    }
    set root $channel::root
    set folder [file join $root build probe ${corner}_${supply}_$source]
    file delete -force $folder
    file mkdir $folder

    # Collect the netlists of the run
    set netlists {}
    set text ""
    foreach cell {input_switch vtc_core bias detector} {
        set path [file join $root build xschem $cell.spice]
        if {$source eq "extracted" && $cell ne "input_switch"} {
            set path [file join $root build merged $cell.spice]
        }
        if {![file exists $path]} {
            error "$path is missing; run make netlist layout merged"
        }
        dict set netlists $cell [measure::slurp $path]
        append text [dict get $netlists $cell] \n
    }
    set cells [file join $folder cells.spice]
    set handle [open $cells w]
    puts $handle $text
    close $handle
    set header [file join $folder header.spice]
    channel::header $header $corner $supply [dict get $temperatures $corner] gear [dict get $logic $corner]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set plan [plan $netlists]

    # Run both modes at once
    set commands {}
    foreach mode {fast precise} {
        set handle [open [file join $folder $mode.sp] w]
        puts $handle [deck $mode $header $cells $plan]
        close $handle
        lappend commands "(cd \"$folder\" && PDK=ihp-sg13g2 ngspice -b $mode.sp > $mode.log 2>&1)"
    }
    channel::say "sink_probe: $corner, VDD $supply V, $source blocks, both modes in $folder"
    exec sh -c "[join $commands { & }] & wait" >@stdout 2>@stderr

    # Print each mode at the early instant and at the trip
    foreach mode {fast precise} {
        set values [values [measure::slurp [file join $folder $mode.log]]]
        set early [dict get $values early i(vsink)]
        set trip [dict get $values trip i(vsink)]
        puts [format "%s mode, %s, VDD %s V, %s: sink %.3f uA early, %.3f uA at the trip, change %.3f%%" \
            $mode $corner $supply $source [expr {$early * 1e6}] [expr {$trip * 1e6}] \
            [expr {100.0 * ($early - $trip) / $early}]]
        foreach instant {early trip} {
            puts "$mode mode at the $instant instant"
            puts [table $plan $values $instant]
        }
        puts ""
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    probe::main $argv
}
