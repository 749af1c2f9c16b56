# Detector layout

file mkdir build/layout
cd build/layout

# Columns from left to right, a pmos over an nmos. Each device gives its
# finger width, length, fingers and the nets on its left column, gate and
# right column. Two fingers put the rail outside and the right net in the middle.
set columns {
    {MPTRIP   1.5 0.3  2 vdd    x       trip}    {MNTRIP   1.5 0.3  2 vss     x       trip}
    {MPTRIPB  0.4 0.13 1 vdd    trip    trip_b}  {MNTRIPB  0.8 0.13 1 vss     trip    trip_b}
    {MPCLR3   2.0 0.13 1 vdd    trip_b  qb}      {MNCLR3   0.6 0.13 1 vss     trip_b  clr_s2}
    {MPCLR2   0.5 0.13 1 qb     stop_b  vdd}     {MNCLR2   0.6 0.13 1 clr_s2  stop_b  clr_s1}
    {MPCLR1   0.5 0.13 1 qb     start_h vdd}     {MNCLR1   0.6 0.13 1 clr_s1  start_h clr_s0}
    {MPCLR0   0.5 0.13 1 vdd    q       qb}      {MNCLR0   0.6 0.13 1 clr_s0  q       qb}
    {MPTIN    3.0 0.13 1 tin    qb      vdd}     {MNTIN    2.5 0.13 1 tin     qb      vss}
    {MPSETQ0  0.5 0.13 1 q      qb      vdd}     {MNSETQ0  0.5 0.13 1 q       qb      setq_s0}
    {MPSETQ1  0.5 0.13 1 q      set_b   vdd}     {MNSETQ1  0.5 0.13 1 setq_s0 set_b   vss}
    {MPSET1   0.5 0.13 1 set_b  delay3  vdd}     {MNSET1   0.5 0.13 1 vss     delay3  set_s0}
    {MPSET0   0.5 0.13 1 vdd    start_h set_b}   {MNSET0   0.5 0.13 1 set_s0  start_h set_b}
    {MPDLY3   0.6 0.5  1 delay3 delay2  vdd}     {MNDLY3   0.3 0.5  1 delay3  delay2  vss}
    {MPDLY2   0.6 0.5  1 delay2 delay1  vdd}     {MNDLY2   0.3 0.5  1 delay2  delay1  vss}
    {MPDLY1   0.6 0.5  1 delay1 start_h vdd}     {MNDLY1   0.3 0.5  1 delay1  start_h vss}
    {MPSTARTH 1.0 0.13 1 start_h start_b vdd}    {MNSTARTH 0.5 0.13 1 start_h start_b vss}
    {MPSTART  0.5 0.13 1 start_b start  vdd}     {MNSTART  0.5 0.13 1 start_b start   vss}
    {MPSTOP   0.5 0.13 1 stop_b stop    vdd}     {MNSTOP   0.5 0.13 1 stop_b  stop    vss}
}

# The second stage and the qb pull-up keep their rails on the left. The
# trip_b lane then runs between rails, away from trip and qb, which swing
# against it and would couple to it twice over.

# Series nodes joined on metal1 between neighbouring nfets
set bridges {clr_s2 clr_s1 clr_s0 setq_s0 set_s0}

# Columns on the trip path, with their drain lanes set further from the gate
# to cut the coupling from input to output
set spread_columns {MPTRIPB MPCLR3 MPCLR0 MPTIN MPSETQ0}

# Metal3 track of each net, counted down from the pmos row. The trip nets
# and the latch nodes sit beside tracks that hold still while they switch.
set tracks {
    x 0  trip_b 0  tin 0  set_b 0  delay2 0  start 0
    q 1  delay3 1  delay1 1  stop 1
    trip 2  stop_b 2
    start_h 3
    qb 4  start_b 4
}
set track_top -0.75
set track_pitch 0.42
set nmos_gate_y -3.18

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc track_y {net} {
    global tracks track_top track_pitch
    return [expr {$track_top - $track_pitch * [dict get $tracks $net]}]
}

proc label_at {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

proc is_rail {net} {
    return [expr {$net eq "vdd" || $net eq "vss"}]
}

# Generate one device and read its terminals from the generator's labels
proc make_device {type w l fingers gate_side} {
    if {$gate_side eq "bottom"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers \
        guard 0 {*}$contacts conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    load $cell
    set gate [label_at G]
    if {$fingers == 1} {
        set left [label_at D]
        set middle 0
    } else {
        set left [label_at D0]
        set middle [lindex [label_at S1] 0]
    }
    load detector
    return [list $cell $gate $left $middle]
}

# Reserve a metal2 lane for one net, so that no two nets share one
proc claim_lane {net x} {
    global lanes
    set key [format %.3f $x]
    if {[dict exists $lanes $key] && [dict get $lanes $key] ne $net} {
        error "lane at $x um taken by [dict get $lanes $key] and $net"
    }
    dict set lanes $key $net
}

# Tie a source or drain column to its rail, its bridge or a lane. The via
# sits 0.5 um from the gate contact, near the channel, which also clears the
# gate contact of the shortest devices.
proc connect_column {net x y gate_y lane side rail_y} {
    global ends bridge_points bridges
    if {[is_rail $net]} {
        paint_box metal1 [expr {$x - 0.1}] [expr {min($y, $rail_y)}] \
            [expr {$x + 0.1}] [expr {max($y, $rail_y)}]
        return
    }
    if {$net in $bridges} {
        dict lappend bridge_points $net $x $y
        return
    }
    set via_y [expr {$side eq "bottom" ? $gate_y + 0.5 : $gate_y - 0.5}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$via_y - 0.2}] [expr {$x + 0.13}] [expr {$via_y + 0.2}]
    paint_box via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
    paint_box metal2 [expr {min($x, $lane) - 0.1}] [expr {$via_y - 0.15}] \
        [expr {max($x, $lane) + 0.1}] [expr {$via_y + 0.15}]
    claim_lane $net $lane
    dict lappend ends [list $net $lane] $via_y
}

# Metal2 lanes from the column vias through the net's track
proc draw_lane {net x ys} {
    global spans
    set track [track_y $net]
    set y1 [expr {min([tcl::mathfunc::min {*}$ys], $track - 0.15)}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $track + 0.15)}]
    paint_box metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    paint_box via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    dict lappend spans $net $x
}

# Metal1 from the pmos gate to the nmos gate, up to the track beside it
proc draw_gate {net x y1 y2} {
    global spans
    set track [track_y $net]
    set via_y [expr {$track + 0.45}]
    paint_box metal1 [expr {$x - 0.15}] $y2 [expr {$x + 0.15}] $y1
    paint_box via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
    paint_box metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$via_y + 0.15}]
    paint_box via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    claim_lane $net $x
    dict lappend spans $net $x
}

cellname create detector
load detector
box values 0 0 0 0
set lanes {}
set ends {}
set spans {}
set bridge_points {}

# Place the columns with every gate contact on the channel side
set x 0.3
set placed {}
foreach {pmos nmos} $columns {
    set jog [expr {[lindex $pmos 0] in $spread_columns ? 0.5 : 0.2}]
    set half 0
    set devices {}
    foreach device [list $pmos $nmos] type {sg13_lv_pmos sg13_lv_nmos} side {bottom top} {
        lassign $device name w l fingers left_net gate_net right_net
        set made [make_device $type $w $l $fingers $side]
        set column [expr {-[lindex $made 2 0]}]
        set half [expr {max($half, $column + ($fingers == 1 ? $jog + 0.225 : 0.4))}]
        lappend devices [list $name $type $side $fingers $jog $left_net $gate_net $right_net {*}$made]
    }
    set x [expr {$x + $half}]
    foreach device $devices {
        lassign $device name type side fingers jog left_net gate_net right_net cell gate left middle
        set y [expr {($side eq "bottom" ? 0.0 : $nmos_gate_y) - [lindex $gate 1]}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
        lappend placed [list $x $y {*}[box values] {*}$device]
    }
    set x [expr {$x + $half}]
}
set width [expr {$x + 0.3}]

# Rails beyond the tallest device of each row
set tops {}
set bottoms {}
foreach device $placed {
    lassign $device x y x1 y1 x2 y2 name type
    if {$type eq "sg13_lv_pmos"} {
        lappend tops $y2
    } else {
        lappend bottoms $y1
    }
}
set vdd_y [expr {[tcl::mathfunc::max {*}$tops] + 0.5}]
set vss_y [expr {[tcl::mathfunc::min {*}$bottoms] - 0.5}]

# Wire the columns and gates
foreach {pmos_device nmos_device} $placed {
    set gate_ends {}
    foreach device [list $pmos_device $nmos_device] {
        lassign $device x y x1 y1 x2 y2 name type side fingers jog left_net gate_net right_net \
            cell gate left middle
        set rail_y [expr {$side eq "bottom" ? $vdd_y : $vss_y}]
        set left_x [expr {$x + [lindex $left 0]}]
        set right_x [expr {$x - [lindex $left 0]}]
        set column_y [expr {$y + [lindex $left 1]}]
        set gate_y [expr {$y + [lindex $gate 1]}]
        if {$fingers == 1} {
            connect_column $left_net $left_x $column_y $gate_y [expr {$left_x - $jog}] $side $rail_y
            connect_column $right_net $right_x $column_y $gate_y [expr {$right_x + $jog}] $side $rail_y
            set gate_x $x
        } else {
            connect_column $left_net $left_x $column_y $gate_y {} $side $rail_y
            connect_column $left_net $right_x $column_y $gate_y {} $side $rail_y
            set middle_x [expr {$x + $middle}]
            connect_column $right_net $middle_x $column_y $gate_y $middle_x $side $rail_y
            set gate_x [expr {$x + [lindex $gate 0] - 0.26}]
        }
        lappend gate_ends $gate_x $gate_y $gate_net
    }
    lassign $gate_ends pmos_x pmos_y pmos_net nmos_x nmos_y nmos_net
    if {$pmos_net ne $nmos_net || $pmos_x != $nmos_x} {
        error "the gates of column [lindex $pmos_device 6] do not line up"
    }
    draw_gate $pmos_net $pmos_x $pmos_y $nmos_y
}
dict for {key ys} $ends {
    lassign $key net lane
    draw_lane $net $lane $ys
}
dict for {net points} $bridge_points {
    lassign $points xa ya xb yb
    paint_box metal1 [expr {min($xa, $xb) - 0.1}] [expr {$ya - 0.1}] [expr {max($xa, $xb) + 0.1}] [expr {$ya + 0.1}]
}

# Tracks, with X to the left edge and START and STOP to the right edge
dict for {net xs} $spans {
    set y [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$net eq "x"} {
        set x1 0.0
    }
    if {$net in {start stop}} {
        set x2 $width
    }
    if {$x2 - $x1 < 0.8} {
        set x2 [expr {$x1 + 0.8}]
    }
    paint_box metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    if {$net in {start stop}} {
        set pin($net) [list [expr {$x2 - 0.3}] [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] metal3]
    } else {
        set pin($net) [list $x1 [expr {$y - 0.1}] [expr {$x1 + 0.3}] [expr {$y + 0.1}] metal3]
    }
}

# Well, taps and rails
paint_box nwell 0.0 -0.6 $width [expr {$vdd_y + 0.6}]
paint_box ntapc 0.3 [expr {$vdd_y - 0.15}] [expr {$width - 0.3}] [expr {$vdd_y + 0.15}]
paint_box ptapc 0.3 [expr {$vss_y - 0.15}] [expr {$width - 0.3}] [expr {$vss_y + 0.15}]
paint_box metal1 0.0 [expr {$vdd_y - 0.3}] $width [expr {$vdd_y + 0.3}]
paint_box metal1 0.0 [expr {$vss_y - 0.3}] $width [expr {$vss_y + 0.3}]
set pin(vdd) [list 0.0 [expr {$vdd_y - 0.3}] 0.6 [expr {$vdd_y + 0.3}] metal1]
set pin(vss) [list 0.0 [expr {$vss_y - 0.3}] 0.6 [expr {$vss_y + 0.3}] metal1]

# Label the ports in the order of the schematic
foreach net {x start stop tin vdd vss} {
    lassign $pin($net) x1 y1 x2 y2 layer
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

gds write detector.gds
puts [format "detector: wrote build/layout/detector.gds, %.2f x %.2f um" \
    $width [expr {$vdd_y - $vss_y + 1.2}]]
quit -noprompt
