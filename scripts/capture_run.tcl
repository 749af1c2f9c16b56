# Capture timing run on the flow's routed control, on the kit's transistor-level cells

source [file join [file dirname [info script]] channel.tcl]

# Corners: name, process, VDD, VDDD, temperature, extra simulator options.
# At ss the run stopped once with 'Timestep too small' on CLK at the default
# tolerance, so that corner integrates with reltol=1e-4, as the vtc bench does.
set corners {
    {tt tt 1.2 1.2 27 {}}
    {ss_cold_high ss 1.32 1.08 -20 {reltol=1e-4}}
    {ff_cold ff 1.32 1.32 -20 {}}
}
# -decode reads the waveforms of the last run again instead of simulating
set decode_only [expr {"-decode" in $argv}]
set argv [lsearch -all -inline -not -exact $argv -decode]
if {[llength $argv]} {
    set corners [lmap corner $corners {expr {[lindex $corner 0] in $argv ? $corner : [continue]}}]
}

# Inputs whose ring counts cross the carries into bits 4 and 5 at these corners
set inputs {0.1 0.2 0.25 0.3 0.5 0.7 0.85 0.9}
set release 20e-9
set period $channel::period
set length [channel::conversion 0]
lassign [channel::staircase $inputs 6 $release] steps samples
set nodes {start tin p0 p1 p2 p3 p4 r0 r3}

# Prepare one gate-level deck for each corner
set top [file join $channel::root build capture]
set jobs {}
foreach corner $corners {
    lassign $corner name process supply logic temperature extra
    set folder [file join $top $name]
    file mkdir $folder
    channel::header [file join $folder header.spice] $process $supply $temperature gear $logic
    channel::leaves [file join $folder cells.spice]
    set saves [lmap node $nodes {string cat v(xdut. $node )}]
    set probes [list "wrdata ring.txt [join $saves]"]
    set options [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
        control routed stop [expr {[lindex $samples end] + 1e-9}] vin [list 0.9 $steps] \
        rst_n [list 0 [list [list $release 1]]] en {1 {}} mode {0 {}} samples $samples \
        saves [join $saves] probes $probes]
    if {$extra ne ""} {
        dict set options spice_options $extra
    }
    dict set jobs $name [list $folder [channel::deck "spotvolt capture timing, $name" $options] $supply $logic]
}

# Run every corner at once
set commands {}
foreach {name job} $jobs {
    lassign $job folder text
    set handle [open [file join $folder capture.sp] w]
    puts $handle $text
    close $handle
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    lappend commands "(cd \"$folder\" && PDK=ihp-sg13g2 ngspice -b capture.sp >capture.log 2>&1)"
}
if {$decode_only} {
    channel::say "decoding the last run of [join [dict keys $jobs] {, }]"
} else {
    channel::say "running [join [dict keys $jobs] {, }] at once"
    exec sh -c "[join $commands { & }] & wait" 2>@stderr
}

# Decode each word from the P0 rises between START and the freeze and the frozen phase.
# A word flagged OVR ended its ramp at STOP and is not compared.
set misses 0
foreach {name job} $jobs {
    lassign $job folder text supply logic
    set log [measure::slurp [file join $folder capture.log]]
    set words [channel::words $log $samples $logic]
    set rows [lrange [split [string trim [measure::slurp [file join $folder ring.txt]]] \n] 1 end]
    foreach node $nodes {
        set wave($node) {}
    }
    foreach row $rows {
        set values [regexp -all -inline {\S+} $row]
        foreach node $nodes column {1 3 5 7 9 11 13 15 17} {
            lappend wave($node) [list [lindex $values 0] [lindex $values $column]]
        }
    }
    puts "$name: VDD $supply V, VDDD $logic V"
    puts "input_V  p0_rises  phase  decoded  registered  difference  p0_to_tin  p0_to_capture  r0_edges  p3_to_capture  r3_edges"
    foreach input $inputs word $words sample $samples {
        set window_end [expr {$sample - $length}]
        set begin [expr {$window_end - 4 * $period}]
        set start_rise [channel::crossing $wave(start) [expr {$logic / 2}] rise $begin $window_end]
        set tin_fall [channel::crossing $wave(tin) [expr {$supply / 2}] fall $start_rise [expr {$window_end + $period}]]
        # The ring stops a few tens of ps after TIN falls through VDD/2, so an edge already under way
        # completes after that crossing. The phase is read once the ring is frozen, and the rises are
        # counted up to the same instant; the rises up to TIN's crossing are printed beside them.
        set frozen [expr {$window_end + 1.5 * $period}]
        set rises_to_tin [measure::rises $wave(p0) [expr {$supply / 2}] $start_rise $tin_fall]
        set rises [measure::rises $wave(p0) [expr {$supply / 2}] $start_rise $frozen]
        set levels [lmap node {p0 p1 p2 p3 p4} {measure::level [channel::value_at $wave($node) $frozen] $supply}]
        set phase [measure::ring_phase $levels]
        set decoded [expr {4095 - [measure::ring_steps $rises $phase]}]

        # Count what the dividers saw up to the capture, for a word that differs
        set capture [expr {$window_end + 2 * $period}]
        set edges {}
        foreach tap {p0 p3} divider {r0 r3} {
            set inverted [lmap point $wave($divider) {list [lindex $point 0] [expr {$supply - [lindex $point 1]}]}]
            lappend edges [measure::rises $wave($tap) [expr {$supply / 2}] $start_rise $capture]
            lappend edges [expr {[measure::rises $wave($divider) [expr {$supply / 2}] $start_rise $capture] \
                + [measure::rises $inverted [expr {$supply / 2}] $start_rise $capture]}]
        }
        set registered [lindex $word 1]
        if {[lindex $word 3]} {
            puts [format "%7.3f  %8d  %5d  %7d  %10s  %10s  %9d  %13d  %8d  %13d  %8d" $input $rises $phase $decoded over {} \
                $rises_to_tin {*}$edges]
            continue
        }
        if {$registered != $decoded} {
            incr misses
        }
        puts [format "%7.3f  %8d  %5d  %7d  %10d  %10d  %9d  %13d  %8d  %13d  %8d" $input $rises $phase $decoded $registered \
            [expr {$registered - $decoded}] $rises_to_tin {*}$edges]
    }
}
puts "capture misses: $misses"
