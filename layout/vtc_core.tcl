# VTC core layout

file mkdir build/layout
cd build/layout

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

proc is_rail {net} {
    return [expr {$net eq "vdd" || $net eq "vss"}]
}

# Vias from one metal up to another at one point, each level padded
proc via_stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        set pad [expr {$level == 1 ? 0.2 : 0.22}]
        paint_box metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    paint_box metal$upper [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    for {set level $lower} {$level < $upper} {incr level} {
        paint_box via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Via arrays from one metal up to another, sized for a number of cuts in x
# and y, so that the sink current never crosses a single cut. Magic cuts an
# area into 0.19 um squares on a 0.41 um pitch; no area reaches 1.42 um on
# both sides, where the wider spacing of large vias would apply.
proc via_array {x y lower upper columns rows} {
    set half_w [expr {0.1 + 0.205 * ($columns - 1)}]
    set half_h [expr {0.1 + 0.205 * ($rows - 1)}]
    for {set level $lower} {$level <= $upper} {incr level} {
        paint_box metal$level [expr {$x - $half_w - 0.12}] [expr {$y - $half_h - 0.12}] \
            [expr {$x + $half_w + 0.12}] [expr {$y + $half_h + 0.12}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        paint_box via$level [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
}

# Logic strip

# Columns from left to right, a pmos over an nmos, as finger width, length,
# fingers and the nets on the left column, gate and right column
set columns {
    {MP1 1.0 0.13 1 vdd     pch_b  pch_n}    {MN1 0.5 0.13 1 vss    pch_b  pch_n}
    {MP2 2.0 0.13 1 pch_g   pch_n  vdd}      {MN2 1.0 0.13 1 pch_g  pch_n  vss}
    {MP3 1.0 0.13 1 vdd     dcg    dcg_n}    {MN3 0.5 0.13 1 vss    dcg    dcg_n}
    {MP5 0.5 0.13 1 tin_n   tin    vdd}      {MN5 0.5 0.13 1 tin_n  tin    vss}
    {MP6 4.0 0.13 1 vdd     dcg_n  nor_mid}  {MN6 1.0 0.13 1 dcg_on dcg_n  vss}
    {MP7 4.0 0.13 1 nor_mid tin_n  dcg_on}   {MN7 1.0 0.13 1 vss    tin_n  dcg_on}
    {MP4 2.0 0.13 1 dcg_b   dcg_on vdd}      {MN4 1.0 0.13 1 dcg_b  dcg_on vss}
}

# The NOR's series node is joined on metal1 between the two pfets
set bridges {nor_mid}

# Metal3 track of each net, counted down from the pmos row
set tracks {
    pch_b 0  dcg_n 0  dcg_b 0
    pch_n 1  tin_n 1
    dcg 2  dcg_on 2
    tin 3
    pch_g 4
}
set inputs {pch_b dcg tin}
set outputs {pch_g dcg_on dcg_b}
set track_top -0.75
set track_pitch 0.42
set nmos_gate_y -3.18
set jog 0.2

proc track_y {net} {
    global tracks track_top track_pitch
    return [expr {$track_top - $track_pitch * [dict get $tracks $net]}]
}

# Generate one logic device and read its terminals from the generator's labels
proc make_device {type w l gate_side} {
    if {$gate_side eq "bottom"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 \
        guard 0 {*}$contacts conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    load $cell
    set gate [label_at G]
    set left [label_at D]
    load vtc_core_logic
    return [list $cell $gate $left]
}

# Reserve a metal2 lane for one net
proc claim_lane {net x} {
    global lanes
    set key [format %.3f $x]
    if {[dict exists $lanes $key] && [dict get $lanes $key] ne $net} {
        error "lane at $x um taken by [dict get $lanes $key] and $net"
    }
    dict set lanes $key $net
}

# Tie a source or drain column to its rail, its bridge or a lane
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

cellname create vtc_core_logic
load vtc_core_logic
box values 0 0 0 0
set lanes {}
set ends {}
set spans {}
set bridge_points {}

# Place the columns with every gate contact on the channel side
set x 0.3
set placed {}
foreach {pmos nmos} $columns {
    set half 0
    set devices {}
    foreach device [list $pmos $nmos] type {sg13_lv_pmos sg13_lv_nmos} side {bottom top} {
        lassign $device name w l fingers left_net gate_net right_net
        set made [make_device $type $w $l $side]
        set column [expr {-[lindex $made 2 0]}]
        set half [expr {max($half, $column + $jog + 0.225)}]
        lappend devices [list $name $type $side $left_net $gate_net $right_net {*}$made]
    }
    set x [expr {$x + $half}]
    foreach device $devices {
        lassign $device name type side left_net gate_net right_net cell gate left
        set y [expr {($side eq "bottom" ? 0.0 : $nmos_gate_y) - [lindex $gate 1]}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
        lappend placed [list $x $y {*}[box values] {*}$device]
    }
    set x [expr {$x + $half}]
}
set logic_width [expr {$x + 0.3}]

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
        lassign $device x y x1 y1 x2 y2 name type side left_net gate_net right_net cell gate left
        set rail_y [expr {$side eq "bottom" ? $vdd_y : $vss_y}]
        set left_x [expr {$x + [lindex $left 0]}]
        set right_x [expr {$x - [lindex $left 0]}]
        set column_y [expr {$y + [lindex $left 1]}]
        set gate_y [expr {$y + [lindex $gate 1]}]
        connect_column $left_net $left_x $column_y $gate_y [expr {$left_x - $jog}] $side $rail_y
        connect_column $right_net $right_x $column_y $gate_y [expr {$right_x + $jog}] $side $rail_y
        lappend gate_ends $x $gate_y $gate_net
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

# Tracks, with the inputs to the left edge and the outputs to the right edge
dict for {net xs} $spans {
    set y [track_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$net in $inputs} {
        set x1 0.0
    }
    if {$net in $outputs} {
        set x2 $logic_width
    }
    paint_box metal3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Well, taps and rails
paint_box nwell 0.0 -0.6 $logic_width [expr {$vdd_y + 0.6}]
paint_box ntapc 0.3 [expr {$vdd_y - 0.15}] [expr {$logic_width - 0.3}] [expr {$vdd_y + 0.15}]
paint_box ptapc 0.3 [expr {$vss_y - 0.15}] [expr {$logic_width - 0.3}] [expr {$vss_y + 0.15}]
paint_box metal1 0.0 [expr {$vdd_y - 0.3}] $logic_width [expr {$vdd_y + 0.3}]
paint_box metal1 0.0 [expr {$vss_y - 0.3}] $logic_width [expr {$vss_y + 0.3}]

# Top cell

cellname create vtc_core
load vtc_core
box values 0 0 0 0

# MIM array of 14.1 um bottom plates, with row 0 on top, A for C1 and B for C2
set plate 14.1
set column_gap 0.8
set row_gap 2.8
set column_pitch [expr {$plate + $column_gap}]
set array_width [expr {4 * $plate + 3 * $column_gap}]
set array_height [expr {2 * $plate + $row_gap}]
set center_x [expr {$array_width / 2}]
set gap_y [expr {$plate + $row_gap / 2}]
set pattern {{A B B A} {B A A B}}
set unit_names {A {C1A C1B C1C C1D} B {C2A C2B C2C C2D}}

proc plate_box {column row} {
    global plate column_pitch row_gap
    set x1 [expr {$column * $column_pitch}]
    set y1 [expr {$row == 0 ? $plate + $row_gap : 0.0}]
    return [list $x1 $y1 [expr {$x1 + $plate}] [expr {$y1 + $plate}]]
}

# Place the eight units
set unit [magic::gencell_makecell sg13g2::cap_cmim w 12.9 l 12.9]
load vtc_core
set used {A 0 B 0}
foreach row {0 1} {
    foreach column {0 1 2 3} {
        set kind [lindex $pattern $row $column]
        set name [lindex [dict get $unit_names $kind] [dict get $used $kind]]
        dict incr used $kind
        lassign [plate_box $column $row] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($y1 + $y2) / 2}]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $unit child 0 0 parent ${cx}um ${cy}um
        identify $name
    }
}

# Join the inner pairs of each row on metal5
foreach row {0 1} {
    lassign [plate_box 1 $row] x1 y1 x2 y2
    lassign [plate_box 2 $row] x3
    paint_box metal5 $x2 $y1 $x3 $y2
}

# Tie each lower corner C2 unit to the inner C2 unit above it
set bar_y1 [expr {$gap_y - 0.5}]
set bar_y2 [expr {$gap_y + 0.5}]
foreach {corner inner} {0 1 3 2} {
    lassign [plate_box $corner 1] cx1 cy1 cx2 cy2
    lassign [plate_box $inner 0] ix1 iy1 ix2 iy2
    if {$corner < $inner} {
        set bar_x1 [expr {$cx1 + 1.0}]
        set bar_x2 [expr {$ix2 - 2.0}]
    } else {
        set bar_x1 [expr {$ix1 + 2.0}]
        set bar_x2 [expr {$cx2 - 1.0}]
    }
    paint_box metal5 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    paint_box metal5 [expr {$cx1 + 1.0}] $cy2 [expr {$cx2 - 1.0}] $bar_y1
    paint_box metal5 [expr {max($ix1 + 1.0, $bar_x1)}] $bar_y2 [expr {min($ix2 - 1.0, $bar_x2)}] $iy1
}

# Ring the array with VDD and tie the C1 units at its edge
set ring_space 0.8
set ring_width 1.6
set ring_in_x1 [expr {-$ring_space}]
set ring_in_y1 [expr {-$ring_space}]
set ring_in_x2 [expr {$array_width + $ring_space}]
set ring_in_y2 [expr {$array_height + $ring_space}]
set edge_x1 [expr {$ring_in_x1 - $ring_width}]
set edge_y1 [expr {$ring_in_y1 - $ring_width}]
set edge_x2 [expr {$ring_in_x2 + $ring_width}]
set edge_y2 [expr {$ring_in_y2 + $ring_width}]
paint_box metal5 $edge_x1 $edge_y1 $edge_x2 $ring_in_y1
paint_box metal5 $edge_x1 $ring_in_y2 $edge_x2 $edge_y2
paint_box metal5 $edge_x1 $ring_in_y1 $ring_in_x1 $ring_in_y2
paint_box metal5 $ring_in_x2 $ring_in_y1 $edge_x2 $ring_in_y2
foreach column {0 3} {
    lassign [plate_box $column 0] x1 y1 x2 y2
    paint_box metal5 [expr {$x1 + 1.0}] $y2 [expr {$x2 - 1.0}] $ring_in_y2
}
lassign [plate_box 1 1] x1 y1
lassign [plate_box 2 1] x3 y3 x4
paint_box metal5 [expr {$x1 + 1.0}] $ring_in_y1 [expr {$x4 - 1.0}] $y1

# Strap the top plates along each row and down the middle
foreach row {0 1} {
    lassign [plate_box 0 $row] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2}]
    paint_box metal6 0.8 [expr {$cy - 1.5}] [expr {$array_width - 0.8}] [expr {$cy + 1.5}]
}
set middle_y1 [expr {$plate / 2 - 1.5}]
set middle_y2 [expr {$plate + $row_gap + $plate / 2 + 1.5}]
paint_box metal6 [expr {$center_x - 1.5}] $middle_y1 [expr {$center_x + 1.5}] $middle_y2

# Bring X down through a metal5 island in the row gap, with four TopVia1
# cuts (0.42 um on a 0.84 um pitch, so a 1.46 um area holds two a side)
set island_x1 [expr {$center_x - 1.4}]
set island_x2 [expr {$center_x + 1.4}]
paint_box metal5 $island_x1 [expr {$gap_y - 0.8}] $island_x2 [expr {$gap_y + 0.8}]
set topvia_x [expr {$center_x - 0.42}]
paint_box via5 [expr {$topvia_x - 0.73}] [expr {$gap_y - 0.73}] [expr {$topvia_x + 0.73}] [expr {$gap_y + 0.73}]
paint_box metal4 [expr {$center_x - 0.5}] [expr {$gap_y - 0.8}] [expr {$center_x + 1.3}] [expr {$gap_y + 0.8}]
paint_box via4 [expr {$center_x + 0.6}] [expr {$gap_y - 0.715}] [expr {$center_x + 1.21}] [expr {$gap_y + 0.715}]
set x_bus_via [expr {$center_x - 0.1}]

# Devices under the array

# Place the logic strip at the lower left
set logic_x 0.3
set logic_y 5.8
box values ${logic_x}um ${logic_y}um ${logic_x}um ${logic_y}um
getcell vtc_core_logic child 0 0 parent ${logic_x}um ${logic_y}um
identify xlogic
load vtc_core
set logic_right [expr {$logic_x + $logic_width}]

proc logic_track {net} {
    global logic_y
    return [expr {$logic_y + [track_y $net]}]
}

# Gates sit above the first track, so every gate line drops straight onto its track
set gate_floor [expr {[logic_track dcg_b] + 0.45}]

# Place a device with vias on every terminal and return its column positions
proc place_power {name type w l fingers xc} {
    global gate_floor
    set half_w [expr {$w / 2.0}]
    set yc [expr {$gate_floor + $half_w + 0.27}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers \
        guard 0 topc 0 botc 1 conn_gates 1]
    load vtc_core
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    identify $name
    set pitch [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$xc + ($k - $fingers / 2.0) * $pitch}]
    }
    return [dict create xc $xc yc $yc half_w $half_w xs $xs \
        top [expr {$yc + $half_w + 0.025}] active_top [expr {$yc + $half_w + 0.095}] \
        gate_y [expr {$yc - $half_w - 0.27}] gate_x1 [lindex $xs 0] gate_x2 [lindex $xs end]]
}

# Pick the outer (even) or inner (odd) columns
proc columns_of {device parity} {
    set picked {}
    set k 0
    foreach x [dict get $device xs] {
        if {$k % 2 == $parity} {
            lappend picked $x
        }
        incr k
    }
    return $picked
}

# Metal3 strap across some columns at one height, with a via2 on each
proc strap {xs y} {
    paint_box metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    foreach x $xs {
        paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc upper_strap_y {device} {
    return [expr {[dict get $device yc] + [dict get $device half_w] - 0.3}]
}

proc lower_strap_y {device} {
    return [expr {[dict get $device yc] - [dict get $device half_w] + 0.45}]
}

# Tap strip above a device, with metal1 room above it for a via. The
# diffusion runs 0.1 um past the contact row, because Magic may place the
# end cuts closer to the row's end than the Activ rule allows.
proc tap_strip {type x1 x2 y} {
    set diffusion [dict get {ntapc ntap ptapc ptap} $type]
    paint_box $diffusion [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] [expr {$y + 0.3}]
    paint_box $type $x1 $y $x2 [expr {$y + 0.3}]
    paint_box metal1 $x1 $y $x2 [expr {$y + 0.75}]
    return [expr {$y + 0.55}]
}

# Lift some columns on metal1 to the tap strip above them
proc lift_columns {xs top y} {
    foreach x $xs {
        paint_box metal1 [expr {$x - 0.13}] [expr {$top - 0.05}] [expr {$x + 0.13}] [expr {$y + 0.05}]
    }
}

# Drop a gate line from the gate's metal2 strip to its track. The strip is
# filled to its lowest edge first, so that the drop leaves no notch beside
# the finger pads.
proc drop_gate {device x net} {
    global gate_lines
    set track [logic_track $net]
    set gate_y [dict get $device gate_y]
    paint_box metal2 [dict get $device gate_x1] $gate_y [dict get $device gate_x2] [expr {$gate_y + 0.29}]
    paint_box metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {[dict get $device gate_y] + 0.1}]
    paint_box via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    if {![dict exists $gate_lines $net] || [dict get $gate_lines $net] < $x} {
        dict set gate_lines $net $x
    }
}

set gate_lines {}
set x_bus_y $gap_y
set x_drops {}
set vdd_drops {}
set well_space 1.8

# Precharge pfet with X inside and its n-well on VDD
set mpch_well_half 2.0
set mpch_x [expr {$logic_right + $well_space + $mpch_well_half}]
set mpch [place_power MPCH sg13_lv_pmos 4.0 0.13 4 $mpch_x]
set tap_y [expr {[dict get $mpch active_top] + 0.4}]
set tap_via_y [tap_strip ntapc [expr {$mpch_x - 1.6}] [expr {$mpch_x + 1.6}] $tap_y]
lift_columns [columns_of $mpch 0] [dict get $mpch top] $tap_y
paint_box nwell [expr {$mpch_x - $mpch_well_half}] [expr {[dict get $mpch gate_y] - 0.1}] \
    [expr {$mpch_x + $mpch_well_half}] [expr {$tap_y + 0.75}]
set mpch_well_x2 [expr {$mpch_x + $mpch_well_half}]
set inner [columns_of $mpch 1]
strap $inner [upper_strap_y $mpch]
lappend x_drops [lindex $inner 0] [upper_strap_y $mpch]
via_stack [expr {$mpch_x + 1.25}] $tap_via_y 1 4
lappend vdd_drops [expr {$mpch_x + 1.25}] $tap_via_y
drop_gate $mpch $mpch_x pch_g

# DCG pfet with X inside and its own n-well on X
set mdcgp_well_half 4.3
set mdcgp_x [expr {$mpch_well_x2 + $well_space + $mdcgp_well_half}]
set mdcgp [place_power MDCGP sg13_lv_pmos 2.0 0.3 10 $mdcgp_x]
set tap_y [expr {[dict get $mdcgp active_top] + 0.4}]
set tap_via_y [tap_strip ntapc [expr {$mdcgp_x - 3.7}] [expr {$mdcgp_x + 3.7}] $tap_y]
lift_columns [columns_of $mdcgp 1] [dict get $mdcgp top] $tap_y
paint_box nwell [expr {$mdcgp_x - $mdcgp_well_half}] [expr {[dict get $mdcgp gate_y] - 0.1}] \
    [expr {$mdcgp_x + $mdcgp_well_half}] [expr {$tap_y + 0.75}]
set mdcgp_well_x2 [expr {$mdcgp_x + $mdcgp_well_half}]
via_array $mdcgp_x $tap_via_y 1 3 4 1
lappend x_drops $mdcgp_x $tap_via_y
set outer [columns_of $mdcgp 0]
strap $outer [lower_strap_y $mdcgp]
set isink_start [lindex $outer end]
paint_box via3 [expr {$isink_start - 0.92}] [expr {[lower_strap_y $mdcgp] - 0.1}] \
    [expr {$isink_start + 0.1}] [expr {[lower_strap_y $mdcgp] + 0.1}]
drop_gate $mdcgp $mdcgp_x dcg_b

# DCG nfet and dummy in one isolated p-well on ISINK
set ring 1.6
set hole_margin 0.8
set hole_x1 [expr {$mdcgp_well_x2 + $well_space + $ring}]
set mdcg_x [expr {$hole_x1 + $hole_margin + 2.19}]
set mdcg [place_power MDCG sg13_lv_nmos 2.0 0.3 6 $mdcg_x]
set mdum_x [expr {$mdcg_x + 2.19 + 1.0 + 0.83}]
set mdum [place_power MDUM sg13_lv_nmos 2.0 0.3 2 $mdum_x]
set hole_x2 [expr {$mdum_x + 0.83 + $hole_margin}]
set tap_y [expr {[dict get $mdcg active_top] + 0.4}]
set isink_y [tap_strip ptapc [expr {$mdcg_x - 2.19}] [expr {$mdum_x + 0.83}] $tap_y]
lift_columns [columns_of $mdcg 0] [dict get $mdcg top] $tap_y
lift_columns [columns_of $mdum 0] [dict get $mdum top] $tap_y
set hole_y1 [expr {[dict get $mdcg yc] - [dict get $mdcg half_w] + 0.095 - $hole_margin}]
set hole_y2 [expr {$tap_y + 0.3 + $hole_margin}]
set inner [columns_of $mdcg 1]
strap $inner [upper_strap_y $mdcg]
lappend x_drops $mdcg_x [upper_strap_y $mdcg]
set isink_tap_x [expr {$mdcg_x - 1.7}]
set isink_y [expr {$isink_y + 0.11}]
via_array $isink_tap_x $isink_y 1 4 3 2
drop_gate $mdcg $mdcg_x dcg_on
drop_gate $mdum $mdum_x dcg_b

# Fill the hole with p-well, then the buried layer and the n-well ring over its edge
paint_box pwell $hole_x1 $hole_y1 $hole_x2 $hole_y2
paint_box dnwell [expr {$hole_x1 - 0.8}] [expr {$hole_y1 - 0.8}] [expr {$hole_x2 + 0.8}] [expr {$hole_y2 + 0.8}]
set ring_x1 [expr {$hole_x1 - $ring}]
set ring_y1 [expr {$hole_y1 - $ring}]
set ring_x2 [expr {$hole_x2 + $ring}]
set ring_y2 [expr {$hole_y2 + $ring}]
paint_box nwell $ring_x1 $ring_y1 $ring_x2 $hole_y1
paint_box nwell $ring_x1 $hole_y2 $ring_x2 $ring_y2
paint_box nwell $ring_x1 $hole_y1 $hole_x1 $hole_y2
paint_box nwell $hole_x2 $hole_y1 $ring_x2 $hole_y2

# Tap the ring all round on its middle line
set tx1 [expr {$hole_x1 - 1.1}]
set ty1 [expr {$hole_y1 - 1.1}]
set tx2 [expr {$hole_x2 + 1.1}]
set ty2 [expr {$hole_y2 + 1.1}]
paint_box ntapc $tx1 $ty1 $tx2 [expr {$ty1 + 0.3}]
paint_box ntapc $tx1 [expr {$ty2 - 0.3}] $tx2 $ty2
paint_box ntapc $tx1 [expr {$ty1 + 0.3}] [expr {$tx1 + 0.3}] [expr {$ty2 - 0.3}]
paint_box ntapc [expr {$tx2 - 0.3}] [expr {$ty1 + 0.3}] $tx2 [expr {$ty2 - 0.3}]

# Tie the ring to VDD and the dummy's drain to the ring
set ring_via_y [expr {$hole_y2 + 0.45}]
paint_box metal1 [expr {$mdum_x - 0.3}] [expr {$hole_y2 + 0.2}] [expr {$mdum_x + 0.3}] $ty2
via_stack $mdum_x $ring_via_y 1 4
lappend vdd_drops $mdum_x $ring_via_y
set drain_y [upper_strap_y $mdum]
set side_x [expr {$hole_x2 + 0.45}]
paint_box metal1 [expr {$hole_x2 + 0.2}] [expr {$drain_y - 0.3}] $tx2 [expr {$drain_y + 0.3}]
strap [list [lindex [dict get $mdum xs] 1] $side_x] $drain_y
paint_box metal2 [expr {$side_x - 0.15}] [expr {$drain_y - 0.25}] [expr {$side_x + 0.15}] [expr {$drain_y + 0.25}]
paint_box via1 [expr {$side_x - 0.1}] [expr {$drain_y - 0.1}] [expr {$side_x + 0.1}] [expr {$drain_y + 0.1}]

# Buses and ports

# Run the gate lines on from the strip
foreach net $outputs {
    set y [logic_track $net]
    paint_box metal3 [expr {$logic_right - 0.3}] [expr {$y - 0.1}] [expr {[dict get $gate_lines $net] + 0.15}] [expr {$y + 0.1}]
}

# Raise X from every device to its bus under the island
# The drops of the two DCG switches carry the sink current and are wider
foreach {x y} $x_drops half {0.15 0.3 0.3} {
    paint_box metal3 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$x_bus_y + 0.5}]
}
set first_x [lindex $x_drops 0]
paint_box metal3 [expr {$first_x - 0.15}] [expr {$x_bus_y - 0.5}] $edge_x2 [expr {$x_bus_y + 0.5}]
paint_box via3 [expr {$x_bus_via - 0.305}] [expr {$gap_y - 0.305}] [expr {$x_bus_via + 0.305}] [expr {$gap_y + 0.305}]

# Join ISINK on metal4 and take it to the right edge
set lower [lower_strap_y $mdcgp]
paint_box metal4 [expr {$isink_start - 1.0}] [expr {$lower - 0.2}] [expr {$isink_start + 0.2}] [expr {$isink_y + 0.4}]
paint_box metal4 [expr {$isink_start - 1.0}] [expr {$isink_y - 0.4}] $edge_x2 [expr {$isink_y + 0.4}]

# Feed VDD on a metal4 bus that meets the ring at both ends
set vdd_bus_y [expr {$gap_y - 2.6}]
paint_box metal4 $edge_x1 [expr {$vdd_bus_y - 0.3}] $edge_x2 [expr {$vdd_bus_y + 0.3}]
foreach x [list [expr {$edge_x1 + 0.8}] [expr {$edge_x2 - 0.8}]] {
    paint_box via4 [expr {$x - 0.1}] [expr {$vdd_bus_y - 0.1}] [expr {$x + 0.1}] [expr {$vdd_bus_y + 0.1}]
}
set rail_y [expr {$logic_y + $vdd_y}]
foreach x [list [expr {$logic_x + 1.0}] [expr {$logic_right - 1.0}]] {
    via_stack $x $rail_y 1 4
    lappend vdd_drops $x $rail_y
}
foreach {x y} $vdd_drops {
    paint_box metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $vdd_bus_y
}

# Take C2B from the left bar to the left edge
set c2b_x 2.0
paint_box metal4 $edge_x1 [expr {$gap_y - 0.2}] [expr {$c2b_x + 0.25}] [expr {$gap_y + 0.2}]
paint_box via4 [expr {$c2b_x - 0.1}] [expr {$gap_y - 0.1}] [expr {$c2b_x + 0.1}] [expr {$gap_y + 0.1}]

# Take the inputs and rails to the left edge
foreach net $inputs {
    set y [logic_track $net]
    paint_box metal3 $edge_x1 [expr {$y - 0.1}] [expr {$logic_x + 0.3}] [expr {$y + 0.1}]
    set pin($net) [list $edge_x1 [expr {$y - 0.1}] [expr {$edge_x1 + 0.3}] [expr {$y + 0.1}] metal3]
}
foreach {net rail} [list vdd $vdd_y vss $vss_y] {
    set y [expr {$logic_y + $rail}]
    paint_box metal1 $edge_x1 [expr {$y - 0.3}] [expr {$logic_x + 0.3}] [expr {$y + 0.3}]
    set pin($net) [list $edge_x1 [expr {$y - 0.3}] [expr {$edge_x1 + 0.6}] [expr {$y + 0.3}] metal1]
}
set pin(x) [list [expr {$edge_x2 - 0.3}] [expr {$x_bus_y - 0.2}] $edge_x2 [expr {$x_bus_y + 0.2}] metal3]
set pin(isink) [list [expr {$edge_x2 - 0.4}] [expr {$isink_y - 0.2}] $edge_x2 [expr {$isink_y + 0.2}] metal4]
set pin(c2b) [list $edge_x1 [expr {$gap_y - 0.2}] [expr {$edge_x1 + 0.4}] [expr {$gap_y + 0.2}] metal4]

# Label the ports in the order of the schematic
foreach net {x c2b pch_b dcg tin isink vdd vss} {
    lassign $pin($net) x1 y1 x2 y2 layer
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

gds write vtc_core.gds
puts [format "vtc_core: wrote build/layout/vtc_core.gds, %.2f x %.2f um" \
    [expr {$edge_x2 - $edge_x1}] [expr {$edge_y2 - $edge_y1}]]
quit -noprompt
