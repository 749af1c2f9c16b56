# Bias layout

file mkdir build/layout
cd build/layout

# Devices by name: kit generator, finger width, length, fingers, then the
# nets of the source and drain strips from left to right and the gate net.
# Multi-finger devices put their source on the outer strips, as in the
# schematic's as and ad.
set devices {
    MCC1 nmos 10 10 1 {vss vss} iref
    MCC2 nmos 10 10 1 {vss vss} iref
    MCF1 nmos 10 10 1 {vss vss} gate
    MCF2 nmos 10 10 1 {vss vss} gate
    MCF3 nmos 10 10 1 {vss vss} gate
    MCF4 nmos 10 10 1 {vss vss} gate
    MTC nmos 8.5 8.5 1 {vss vss} timer
    MN1 nmos 0.5 0.13 1 {enable_b vss} en
    MN2 nmos 0.5 0.13 1 {enable_on vss} enable_b
    MN3 nmos 0.5 0.13 1 {mode_b vss} mode
    MN4 nmos 0.5 0.13 1 {mode_on vss} mode_b
    MN5 nmos 0.5 0.13 1 {timer_b vss} timer
    MN6 nmos 0.5 0.13 1 {bypass_b vss} bypass
    MBN1 nmos 0.5 0.13 1 {bypass vss} enable_b
    MBN2 nmos 0.5 0.13 1 {bypass vss} timer_b
    MTN nmos 0.6 2 1 {timer vss} gate_ref
    MPDI nmos 1 0.13 1 {iref vss} enable_b
    MPDG nmos 0.5 0.13 1 {gate_ref vss} enable_b
    MS3 nmos 1 0.2 6 {drain3 isink drain3 isink drain3 isink drain3} mode_b
    MD3 nmos 1 0.2 6 {drain3 vdd drain3 vdd drain3 vdd drain3} mode_on
    MP1 pmos 1 0.13 1 {enable_b vdd} en
    MP2 pmos 1 0.13 1 {enable_on vdd} enable_b
    MP3 pmos 1 0.13 1 {mode_b vdd} mode
    MP4 pmos 1 0.13 1 {mode_on vdd} mode_b
    MP5 pmos 1 0.13 1 {timer_b vdd} timer
    MP6 pmos 0.3 1 1 {bypass_b vdd} bypass
    MBP1 pmos 1 0.13 1 {bypass_mid vdd} enable_b
    MBP2 pmos 1 0.13 1 {bypass bypass_mid} timer_b
    MTP pmos 0.5 0.13 1 {timer vdd} enable_on
    MSP3 pmos 1 0.13 6 {isink drain3 isink drain3 isink drain3 isink} mode_on
    MSWP pmos 2 0.13 1 {gate_ref gate} bypass_b
}

# Mirror and cascode rows, common centroid about the middle column. R is the
# reference, A the two fingers of units 1 and 2, B the six of units 3 to 8,
# D a dummy with every terminal on VSS.
set pattern {D B B A B R B A B B D}
set mirror_units {
    D {vss vss vss}
    R {tail_ref vss gate_ref}
    A {tail1 vss gate}
    B {tail3 vss gate}
}
set cascode_units {
    D {vss vss vss}
    R {gate_ref tail_ref iref}
    A {isink tail1 iref}
    B {drain3 tail3 iref}
}
set column_pitch 5.2

# Logic columns, a pmos over an nmos on a shared gate net or alone
set logic_columns {
    MP1 MN1  MP2 MN2  MP3 MN3  MP4 MN4  MP5 MN5  MP6 MN6
    MBP1 MBN1  MBP2 MBN2  MTP -  - MTN  - MPDI  - MPDG  MSP3 -
}

# Stack of rows and channels from the bottom. A row gives its gate side and
# well, a channel its tracks from the bottom, each a net on metal3 or a rail
# (metal1 over a tap). Lanes from below stop at the lowest element of their
# net, lanes from above at the highest.
set stack {
    {row resistor bottom {} {RC}}
    {channel {gate_ref iref timer}}
    {row cap_iref bottom {} {MCC1 MCC2 MTC}}
    {channel {{rail vss ptap} gate gate_ref}}
    {row cap_gate bottom {} {MCF1 MCF2 MCF3 MCF4 RF}}
    {channel {{rail vss ptap} gate gate_ref}}
    {row mirror bottom {} mirror}
    {channel {vss tail_ref tail1 tail3 gate_ref isink drain3 vdd}}
    {row cascode top {} cascode}
    {channel {iref mode_b mode_on {rail vss ptap} enable_b enable_on mode_b mode_on
        timer_b bypass_b bypass timer iref gate_ref}}
    {row logic_n top {} logic_n}
    {channel {en enable_b mode mode_b timer bypass timer_b gate_ref enable_on mode_on}}
    {row logic_p bottom vdd logic_p}
    {channel {enable_b enable_on mode_b mode_on timer_b bypass_b bypass bypass_mid timer
        drain3 isink {rail vdd ntap} gap gate_ref gate}}
    {row switch top gate_ref {MSWP}}
    {channel {bypass_b {rail gate_ref ntap}}}
}

# Nets joined across channels on metal4 at the left edge
set spines {vss vdd iref gate_ref gate timer isink drain3 enable_b enable_on
    mode_b mode_on timer_b bypass bypass_b}
set spine_pitch 0.5
set track_pitch 0.42
set rail_space 0.8
set well_gap 2.0
set lane_space 0.45
set device_gap 0.5

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

# Generate a device and measure its strips and gate bar from the labels
proc make_device {type w l fingers gate_side} {
    if {$gate_side eq "bottom"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }

    # Move the poly contact of a device under 0.16 um out by 60 nm. The
    # generator leaves it 0.145 um from the dogbone contacts on metal1, and
    # 40 nm still gave 0.175 um against the 0.18 um of M1.b.
    if {$w < 0.16} {
        lappend contacts gate_to_polycont 0.28
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $fingers \
        guard 0 {*}$contacts conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    load $cell
    select top cell
    set bbox [box values]
    set gate [label_at G]
    if {$fingers == 1} {
        set first [label_at D]
        set pitch [expr {[lindex [label_at S] 0] - [lindex $first 0]}]
    } else {
        set first [label_at D0]
        set pitch [expr {[lindex [label_at S1] 0] - [lindex $first 0]}]
    }
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {[lindex $first 0] + $k * $pitch}]
    }
    set half [expr {max($w / 2.0 - 0.07, 0.08)}]
    load bias
    return [dict create cell $cell bbox $bbox strips $strips strip_y [lindex $first 1] \
        strip_half $half gate_y [lindex $gate 1]]
}

# Extents of the PCell resistors, whose implant and blocking layers Magic
# reads but does not show in the bounding box
set resistor_extents {
    bias_rc {-0.2 -0.61 0.7 40.61}
    bias_rf {-0.2 -0.61 1.38 12.7}
}

# Reserve a metal2 lane, so that no two nets come too close
proc claim_lane {net x y1 y2} {
    global lanes lane_space
    foreach lane $lanes {
        lassign $lane other ox oy1 oy2
        if {$other ne $net && abs($ox - $x) < $lane_space
                && $y1 < $oy2 + 0.25 && $oy1 < $y2 + 0.25} {
            error "lane of $net at $x um meets $other at $ox um"
        }
    }
    lappend lanes [list $net $x $y1 $y2]
}

# Metal1 pad and via1 under a terminal
proc terminal_via {x y {half_x 0.13} {below 0.2} {above 0.2}} {
    paint_box metal1 [expr {$x - $half_x}] [expr {$y - $below}] [expr {$x + $half_x}] [expr {$y + $above}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Record a terminal for routing into the channel above or below its row
proc add_terminal {net x y direction} {
    global terminals
    lappend terminals [list $net $x $y $direction]
}

cellname create bias
load bias
box values 0 0 0 0
set lanes {}
set terminals {}

# Read the resistors
gds readonly true
gds read bias_resistors.gds
load bias
set made(RC) [dict create cell bias_rc bbox [dict get $resistor_extents bias_rc]]
set made(RF) [dict create cell bias_rf bbox [dict get $resistor_extents bias_rf]]

# Generate every device with its gate on the side of its row
set side_of {}
foreach name {MCC1 MCC2 MCF1 MCF2 MCF3 MCF4 MTC} {
    dict set side_of $name bottom
}
foreach name {MN1 MN2 MN3 MN4 MN5 MN6 MBN1 MBN2 MTN MPDI MPDG MS3 MD3 MSWP} {
    dict set side_of $name top
}
foreach name {MP1 MP2 MP3 MP4 MP5 MP6 MBP1 MBP2 MTP MSP3} {
    dict set side_of $name bottom
}
foreach {name type w l fingers strip_nets gate_net} $devices {
    set made($name) [make_device $type $w $l $fingers [dict get $side_of $name]]
    set nets($name) [list $strip_nets $gate_net]
}
set made(mirror) [make_device nmos 8 4 1 bottom]
set made(cascode) [make_device nmos 8 0.5 1 top]

proc width_of {name} {
    global made
    lassign [dict get $made($name) bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Column centres of every row
set x0 [expr {[llength $spines] * $spine_pitch + 1.5}]
set placements {}
proc in_sequence {names} {
    global x0 device_gap
    set x $x0
    set centres {}
    foreach name $names {
        set width [width_of $name]
        lappend centres $name [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $device_gap}]
    }
    return $centres
}
set row_members(resistor) [in_sequence {RC}]
set row_members(cap_iref) [in_sequence {MCC1 MCC2 MTC}]
set row_members(cap_gate) [in_sequence {MCF1 MCF2 MCF3 MCF4 RF}]
set row_members(switch) [in_sequence {MSWP}]

set row_members(mirror) {}
set row_members(cascode) {}
set column 0
foreach unit $pattern {
    set x [expr {$x0 + $column_pitch * ($column + 0.5)}]
    set name M${unit}$column
    set made($name) $made(mirror)
    lassign [dict get $mirror_units $unit] drain source gate_net
    set nets($name) [list [list $drain $source] $gate_net]
    lappend row_members(mirror) $name $x
    set name C${unit}$column
    set made($name) $made(cascode)
    lassign [dict get $cascode_units $unit] drain source gate_net
    set nets($name) [list [list $drain $source] $gate_net]
    lappend row_members(cascode) $name $x
    incr column
}
set x [expr {$x0 + $column_pitch * [llength $pattern] + 0.5}]
foreach name {MS3 MD3} {
    set width [width_of $name]
    lappend row_members(cascode) $name [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $device_gap}]
}

set row_members(logic_n) {}
set row_members(logic_p) {}
set x $x0
foreach {pmos nmos} $logic_columns {
    set width 0
    foreach name [list $pmos $nmos] {
        if {$name ne "-"} {
            set width [expr {max($width, [width_of $name])}]
        }
    }
    set centre [expr {$x + $width / 2.0}]
    if {$pmos ne "-"} {
        lappend row_members(logic_p) $pmos $centre
    }
    if {$nmos ne "-"} {
        lappend row_members(logic_n) $nmos $centre
    }
    set x [expr {$x + $width + $device_gap}]
}

# Heights of the rows
proc row_height {name} {
    global row_members made
    set height 0
    foreach {member x} $row_members($name) {
        lassign [dict get $made($member) bbox] x1 y1 x2 y2
        if {$member eq "RC"} {
            set height [expr {max($height, $x2 - $x1)}]
        } else {
            set height [expr {max($height, $y2 - $y1)}]
        }
    }
    return $height
}

# Stack rows and channels from the bottom
set y 0.0
set rows {}
set channels {}
foreach item $stack {
    if {[lindex $item 0] eq "row"} {
        lassign $item kind name gate_side well
        set height [row_height $name]
        set y [expr {$y + 0.5}]
        lappend rows [list $name $gate_side $well $y [expr {$y + $height}]]
        set y [expr {$y + $height + 0.5}]
        continue
    }
    set elements {}
    set previous ""
    foreach element [lindex $item 1] {
        if {$element eq "gap"} {
            set y [expr {$y + $well_gap}]
            set previous gap
            continue
        }
        set rail [expr {[llength $element] == 3}]
        if {$previous eq ""} {
            set y [expr {$y + ($rail ? 0.6 : 0.3)}]
        } elseif {$rail || $previous eq "rail"} {
            set y [expr {$y + $rail_space}]
        } elseif {$previous ne "gap"} {
            set y [expr {$y + $track_pitch}]
        }
        lappend elements [list $element $y]
        set previous [expr {$rail ? "rail" : "track"}]
    }
    set y [expr {$y + ($previous eq "rail" ? 0.6 : 0.3)}]
    lappend channels $elements
}
set height $y

# Place every row and collect its terminals
set rows_placed {}
foreach row $rows {
    lassign $row name gate_side well y1 y2
    set right 0
    foreach {member x} $row_members($name) {
        set device $made($member)
        lassign [dict get $device bbox] bx1 by1 bx2 by2
        if {$member eq "RC"} {
            # RC lies on its side, so both heads face the channel above
            set y [expr {$y1 - $bx1}]
            set cx [expr {$x0 + $by2}]
            box values ${cx}um ${y}um ${cx}um ${y}um
            getcell bias_rc 270 child 0 0 parent ${cx}um ${y}um
            identify RC
            foreach head_y {-0.28 40.28} net {iref gate_ref} {
                set hx [expr {$cx - $head_y}]
                set hy [expr {$y + 0.25}]
                paint_box via1 [expr {$hx - 0.1}] [expr {$hy - 0.1}] [expr {$hx + 0.1}] [expr {$hy + 0.1}]
                add_terminal $net $hx $hy up
            }
            set right [expr {max($right, $cx - $by1)}]
            continue
        }
        if {$member eq "RF"} {
            # RF stands upright with both heads at its foot
            set cx [expr {$x - ($bx2 + $bx1) / 2.0}]
            set y [expr {$y1 - $by1}]
            box values ${cx}um ${y}um ${cx}um ${y}um
            getcell bias_rf child 0 0 parent ${cx}um ${y}um
            identify RF
            foreach head_x {0.25 0.93} net {gate_ref gate} {
                set hx [expr {$cx + $head_x}]
                set hy [expr {$y - 0.28}]
                paint_box via1 [expr {$hx - 0.1}] [expr {$hy - 0.1}] [expr {$hx + 0.1}] [expr {$hy + 0.1}]
                add_terminal $net $hx $hy down
            }
            set right [expr {max($right, $cx + $bx2)}]
            continue
        }
        set cx [expr {$x - ($bx2 + $bx1) / 2.0}]
        if {$gate_side eq "bottom"} {
            set cy [expr {$y1 - $by1}]
        } else {
            set cy [expr {$y2 - $by2}]
        }
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell [dict get $device cell] child 0 0 parent ${cx}um ${cy}um
        identify $member
        lappend placements [list $member [expr {$cx + $bx1}] [expr {$cy + $by1}] \
            [expr {$cx + $bx2}] [expr {$cy + $by2}]]
        set right [expr {max($right, $cx + $bx2)}]

        # Vias just beyond the strip ends, away from the gate
        lassign $nets($member) strip_nets gate_net
        set half [dict get $device strip_half]
        set strip_y [expr {$cy + [dict get $device strip_y]}]
        foreach strip_x [dict get $device strips] net $strip_nets {
            set sx [expr {$cx + $strip_x}]
            if {$gate_side eq "bottom"} {
                set sy [expr {$strip_y + $half + 0.1}]
                terminal_via $sx $sy
                add_terminal $net $sx $sy up
            } else {
                set sy [expr {$strip_y - $half - 0.1}]
                terminal_via $sx $sy
                add_terminal $net $sx $sy down
            }
        }

        # Gate via on a pad beside the bar, in the middle of the device
        set gate_y [expr {$cy + [dict get $device gate_y]}]
        if {$gate_side eq "bottom"} {
            set gy [expr {$gate_y - 0.05}]
            terminal_via $cx $gy 0.15 0.2 0.13
            add_terminal $gate_net $cx $gy down
        } else {
            set gy [expr {$gate_y + 0.05}]
            terminal_via $cx $gy 0.15 0.13 0.2
            add_terminal $gate_net $cx $gy up
        }
    }
    lappend rows_placed [list $name $gate_side $well $y1 $y2 $right]
}

# Channel i lies above row i
proc channel_element {channel net direction} {
    set found {}
    foreach element $channel {
        lassign $element what y
        set element_net [expr {[llength $what] == 3 ? [lindex $what 1] : $what}]
        if {$element_net eq $net} {
            lappend found [list $y [expr {[llength $what] == 3}]]
        }
    }
    if {$found eq {}} {
        return {}
    }
    return [expr {$direction eq "up" ? [lindex $found 0] : [lindex $found end]}]
}

# Route every terminal on a metal2 lane to its track or rail
set track_xs {}
set landings {}
foreach terminal $terminals {
    lassign $terminal net x y direction
    set target {}
    for {set i 0} {$i < [llength $rows_placed]} {incr i} {
        lassign [lindex $rows_placed $i] name gate_side well y1 y2
        if {$y >= $y1 - 0.6 && $y <= $y2 + 0.6} {
            set channel_index [expr {$direction eq "up" ? $i : $i - 1}]
            if {$channel_index >= 0} {
                set target [channel_element [lindex $channels $channel_index] $net $direction]
            }
            break
        }
    }
    if {$target eq {}} {
        error "no channel element for $net at $x, $y going $direction"
    }
    lassign $target track_y rail
    set lane_y1 [expr {min($y, $track_y) - 0.15}]
    set lane_y2 [expr {max($y, $track_y) + 0.15}]
    if {$lane_y2 - $lane_y1 < 0.8} {
        if {$direction eq "up"} {
            set lane_y2 [expr {$lane_y1 + 0.8}]
        } else {
            set lane_y1 [expr {$lane_y2 - 0.8}]
        }
    }
    claim_lane $net $x $lane_y1 $lane_y2
    paint_box metal2 [expr {$x - 0.1}] $lane_y1 [expr {$x + 0.1}] $lane_y2

    # Share the via of a lane of the same net that lands closer than a
    # via pitch, and bridge the two lanes on metal2 to avoid a notch
    set shared {}
    set landed {}
    if {[dict exists $landings [list $net $track_y]]} {
        set landed [dict get $landings [list $net $track_y]]
    }
    foreach other $landed {
        if {abs($other - $x) < 0.45} {
            set shared $other
            break
        }
    }
    if {$shared ne {}} {
        paint_box metal2 [expr {min($x, $shared) - 0.1}] [expr {$track_y - 0.15}] \
            [expr {max($x, $shared) + 0.1}] [expr {$track_y + 0.15}]
        continue
    }
    dict lappend landings [list $net $track_y] $x
    if {$rail} {
        paint_box via1 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]
    } else {
        paint_box via2 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]
        dict lappend track_xs [list $net $track_y] $x
    }
}

# Spines on metal4 at the left edge
set spine_x {}
set index 0
foreach net $spines {
    dict set spine_x $net [expr {0.5 + $spine_pitch * $index}]
    incr index
}
set spine_ys {}
set width 0
foreach row $rows_placed {
    set width [expr {max($width, [lindex $row 5] + 0.8)}]
}

# Tracks on metal3, each to its spine or to the left edge for a port
set ports {iref isink mode en vdd vss}
dict for {key xs} $track_xs {
    lassign $key net y
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set x1 [expr {$sx - 0.15}]
        paint_box via3 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        dict lappend spine_ys $net $y
    } elseif {$net in $ports} {
        set x1 0.0
        set pin($net) [list 0.0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}] metal3]
    }
    if {$x2 - $x1 < 0.8} {
        set x2 [expr {$x1 + 0.8}]
    }
    paint_box metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Rails on metal1 over their taps, as long as the rows beside them, joined
# to their spines by stacked vias
set channel_index 0
foreach channel $channels {
    set right [lindex $rows_placed $channel_index 5]
    if {$channel_index + 1 < [llength $rows_placed]} {
        set right [expr {max($right, [lindex $rows_placed [expr {$channel_index + 1}] 5])}]
    }
    set channel_right($channel_index) [expr {$right + 0.8}]
    foreach element $channel {
        lassign $element what y
        if {[llength $what] != 3} {
            continue
        }
        lassign $what kind net tap
        set sx [dict get $spine_x $net]
        paint_box metal1 [expr {$sx - 0.3}] [expr {$y - 0.3}] $channel_right($channel_index) [expr {$y + 0.3}]
        paint_box $tap [expr {$x0 - 0.5}] [expr {$y - 0.22}] [expr {$channel_right($channel_index) - 0.3}] [expr {$y + 0.22}]
        paint_box ${tap}c [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$channel_right($channel_index) - 0.5}] [expr {$y + 0.15}]
        paint_box via1 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        paint_box metal2 [expr {$sx - 0.1}] [expr {$y - 0.4}] [expr {$sx + 0.1}] [expr {$y + 0.4}]
        paint_box via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        paint_box metal3 [expr {$sx - 0.1}] [expr {$y - 0.4}] [expr {$sx + 0.1}] [expr {$y + 0.4}]
        paint_box via3 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        dict lappend spine_ys $net $y
    }
    incr channel_index
}
dict for {net ys} $spine_ys {
    set sx [dict get $spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    paint_box metal4 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
    if {$net in $ports} {
        set pin($net) [list [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] [expr {$y1 + 0.4}] metal4]
    }
}

# N-wells from each pmos row up to its rail
set channel_index 0
foreach row $rows_placed {
    lassign $row name gate_side well y1 y2 right
    if {$well ne ""} {
        foreach element [lindex $channels $channel_index] {
            lassign $element what y
            if {[llength $what] == 3 && [lindex $what 1] eq $well} {
                paint_box nwell [expr {$x0 - 1.0}] [expr {$y1 - 0.4}] \
                    $channel_right($channel_index) [expr {$y + 0.6}]
                break
            }
        }
    }
    incr channel_index
}

# Label the ports in the order of the schematic
foreach net $ports {
    lassign $pin($net) x1 y1 x2 y2 layer
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

gds write bias.gds
puts [format "bias: wrote build/layout/bias.gds, %.2f x %.2f um" $width $height]
quit -noprompt
