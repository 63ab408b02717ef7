# SPACINGS
set leaf_gap          3.0   ;# driver to clamp, clamp to diode_down
set trig_gap          6.0   ;# detector to driver, room for the TRIG jog
set spine_margin      6.0   ;# VDD spine beyond diode_up
set bridge_clearance  6.0   ;# PAD bridge to the VDD spine above and below it, wide for PAD capacitance
set pad_clearance     10.0  ;# PAD metal to the VDD TopMetal2 sheet
set well_gap          0.62  ;# diode_up's n-well to diode_down's guard ring
set landing_gap       0.3   ;# landing ends short of the TopMetal1 over each PAD plate
set trig_width        1.2
set gate_overlap      0.5   ;# Metal3 strap into each GATE column
set slot_length       12.0  ;# in rows, one every 24 um

# The rail plates' TopVia1 rows nearest each PAD plate are left off, because each of them adds up to
# 0.7 fF at PAD, and the buses stay below 0.04 ohm without them. A PAD plate takes as many rows as
# keep its TopMetal1 band inside the plate: a band that reaches past it over the finger Metal1 added
# about 1 fF at PAD.
set rail_rows_spared  2

# KIT RULES
set tm1_space       1.64
set tm2_space       2.0
set tm2_width       2.0
set tm2_wide_space  5.0   ;# TopMetal2 wider than 5 um over a run above 50 um
set tv1_inset       0.32  ;# via area inside TopMetal1, for 0.42 um of enclosure
set tv1_pitch       0.84
set tv1_span        0.22  ;# n cuts fill a via area of n * pitch - span
set tv1_smallest    0.62  ;# via area that holds one TopVia1
set tv2_area        1.9   ;# via area that holds one TopVia2
set slit_width      30.0  ;# widest top metal without slits

# HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_rect {layer rect} {
    lassign $rect x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc port_label {name layer rect index} {
    lassign $rect x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc rect_and {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rect_grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc rect_width {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {min($x2 - $x1, $y2 - $y1)}]
}

proc rect_area {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# Of the two ways to cut a rectangle around a keepout, the one that keeps more metal is taken, so
# that a keepout near an edge leaves no notch.
proc rect_less {rect cut smallest} {
    set inside [rect_and $rect $cut]
    if {$inside eq {}} {
        return [list $rect]
    }
    lassign $rect x1 y1 x2 y2
    lassign $inside cx1 cy1 cx2 cy2
    set best {}
    set best_area -1
    foreach pieces [list \
            [list [list $x1 $y1 $x2 $cy1] [list $x1 $cy2 $x2 $y2] [list $x1 $cy1 $cx1 $cy2] [list $cx2 $cy1 $x2 $cy2]] \
            [list [list $x1 $y1 $cx1 $y2] [list $cx2 $y1 $x2 $y2] [list $cx1 $y1 $cx2 $cy1] [list $cx1 $cy2 $cx2 $y2]]] {
        set kept {}
        set area 0.0
        foreach piece $pieces {
            lassign $piece px1 py1 px2 py2
            if {$px2 > $px1 && $py2 > $py1 && [rect_width $piece] >= $smallest} {
                lappend kept $piece
                set area [expr {$area + [rect_area $piece]}]
            }
        }
        if {$area > $best_area + 1e-9} {
            set best $kept
            set best_area $area
        }
    }
    return $best
}

proc rects_less {rects keepouts smallest} {
    foreach cut $keepouts {
        set next {}
        foreach rect $rects {
            lappend next {*}[rect_less $rect $cut $smallest]
        }
        set rects $next
    }
    return $rects
}

proc grown {rects amount} {
    set result {}
    foreach rect $rects {
        lappend result [rect_grow $rect $amount]
    }
    return $result
}

# GDS READER
# Magic lists no labels with their places, so the leaves' files are read here as well: labels and
# boxes of each top cell, and TopMetal1 and MIM from the whole hierarchy.
proc gds_real {bytes} {
    binary scan $bytes cu8 values
    set sign [expr {[lindex $values 0] & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {([lindex $values 0] & 0x7f) - 64}]
    set mantissa 0.0
    foreach byte [lrange $values 1 end] {
        set mantissa [expr {$mantissa * 256.0 + $byte}]
    }
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

proc gds_structures {path layers} {
    global gds_boxes gds_texts gds_references
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size [string length $data]
    set position 0
    set names {}
    set element ""
    set scale 0.001
    while {$position + 4 <= $size} {
        binary scan $data "@${position}Sucucu" length record kind
        if {$length < 4} {
            break
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch $record {
            3 { set scale [expr {[gds_real [string range $body 8 15]] * 1e6}] }
            6 {
                set name [string trimright $body "\0"]
                lappend names $name
                set gds_boxes($name) {}
                set gds_texts($name) {}
                set gds_references($name) {}
            }
            8 - 45 { set element box; set layer -1; set datatype 0 }
            12 { set element text; set layer -1; set datatype 0 }
            10 - 11 { set element reference; set transform {0 0.0}; set columns 1; set rows 1 }
            9 { set element path }
            13 { binary scan $body S layer }
            14 - 22 - 46 { binary scan $body S datatype }
            18 { set target [string trimright $body "\0"] }
            26 { binary scan $body Su flags; lset transform 0 [expr {($flags & 0x8000) != 0}] }
            28 { lset transform 1 [gds_real $body] }
            19 { binary scan $body SS columns rows }
            16 { binary scan $body I* points }
            25 { set string [string trimright $body "\0"] }
            17 {
                if {$element eq "box" && "$layer/$datatype" in $layers} {
                    set xs {}
                    set ys {}
                    foreach {x y} $points {
                        lappend xs [snap [expr {$x * $scale}]]
                        lappend ys [snap [expr {$y * $scale}]]
                    }
                    set xs [lsort -real $xs]
                    set ys [lsort -real $ys]
                    lappend gds_boxes($name) [list "$layer/$datatype" [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
                } elseif {$element eq "text"} {
                    lappend gds_texts($name) [list $string "$layer/$datatype" \
                        [snap [expr {[lindex $points 0] * $scale}]] [snap [expr {[lindex $points 1] * $scale}]]]
                } elseif {$element eq "reference"} {
                    lassign $points x0 y0 xc yc xr yr
                    for {set i 0} {$i < $columns} {incr i} {
                        for {set j 0} {$j < $rows} {incr j} {
                            set x $x0
                            set y $y0
                            if {[llength $points] == 6} {
                                set x [expr {$x0 + $i * ($xc - $x0) / $columns + $j * ($xr - $x0) / $rows}]
                                set y [expr {$y0 + $i * ($yc - $y0) / $columns + $j * ($yr - $y0) / $rows}]
                            }
                            lappend gds_references($name) [list $target {*}$transform \
                                [snap [expr {$x * $scale}]] [snap [expr {$y * $scale}]]]
                        }
                    }
                }
                set element ""
            }
        }
    }
    return $names
}

# Flattened boxes of some layers
proc gds_flat_boxes {name layers} {
    global gds_boxes gds_references
    set result {}
    foreach box $gds_boxes($name) {
        if {[lindex $box 0] in $layers} {
            lappend result [lrange $box 1 end]
        }
    }
    foreach reference $gds_references($name) {
        lassign $reference target mirror angle dx dy
        if {![info exists gds_boxes($target)]} {
            continue
        }
        set turns [expr {round($angle / 90.0) % 4}]
        foreach box [gds_flat_boxes $target $layers] {
            lassign $box x1 y1 x2 y2
            set corners {}
            foreach {x y} [list $x1 $y1 $x2 $y2] {
                if {$mirror} {
                    set y [expr {-$y}]
                }
                for {set turn 0} {$turn < $turns} {incr turn} {
                    lassign [list [expr {-$y}] $x] x y
                }
                lappend corners [expr {$x + $dx}] [expr {$y + $dy}]
            }
            lassign $corners ax ay bx by
            lappend result [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
        }
    }
    return $result
}

# LEAVES
# Removed first, so that a failed run leaves make no stale top cell.
file delete -force build/layout/rx_core.gds
set leaves {diode_up diode_down rc_detector clamp_driver rail_clamp}
units microns
gds readonly true
foreach leaf $leaves {
    set path build/layout/$leaf.gds
    if {![file exists $path]} {
        error "rx_core: $path is missing"
    }
    gds read $path
    if {$leaf ni [gds_structures $path {30/0 50/0 67/0 126/0 36/0}]} {
        error "rx_core: $path has no cell $leaf"
    }
    dict set leaf_data $leaf texts $gds_texts($leaf)
    dict set leaf_data $leaf boxes $gds_boxes($leaf)
    dict set leaf_data $leaf tm1 [gds_flat_boxes $leaf {126/0 36/0}]
    load $leaf
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "rx_core: $leaf does not start at the origin ($x1 $y1)"
    }
    dict set leaf_data $leaf size [list $x2 $y2]
}

# Box under each label of a port
proc port_rects {leaf name} {
    global leaf_data
    set result {}
    foreach text [dict get $leaf_data $leaf texts] {
        lassign $text string layer x y
        if {$string ne $name} {
            continue
        }
        set drawing "[lindex [split $layer /] 0]/0"
        foreach box [dict get $leaf_data $leaf boxes] {
            lassign $box box_layer x1 y1 x2 y2
            if {$box_layer eq $drawing && $x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                lappend result [list $x1 $y1 $x2 $y2 $drawing]
                break
            }
        }
    }
    if {$result eq {}} {
        error "rx_core: no $name port in $leaf"
    }
    return $result
}

proc leaf_size {leaf} {
    global leaf_data
    return [dict get $leaf_data $leaf size]
}

# PLACEMENT
# The leaf's own origin lands at (x, y).
proc place_leaf {leaf orientation x y} {
    global placement
    set x [snap $x]
    set y [snap $y]
    dict set placement $leaf [list $orientation $x $y]
    box values 0 0 0 0
    getcell $leaf $orientation child 0 0 parent ${x}um ${y}um
}

proc placed_point {leaf x y} {
    global placement
    lassign [dict get $placement $leaf] orientation px py
    switch $orientation {
        0 { return [list [expr {$px + $x}] [expr {$py + $y}]] }
        h { return [list [expr {$px - $x}] [expr {$py + $y}]] }
        270 { return [list [expr {$px - $y}] [expr {$py + $x}]] }
    }
    error "rx_core: orientation $orientation"
}

proc placed_rect {leaf rect} {
    lassign $rect x1 y1 x2 y2
    lassign [placed_point $leaf $x1 $y1] ax ay
    lassign [placed_point $leaf $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc placed_ports {leaf name} {
    set result {}
    foreach rect [port_rects $leaf $name] {
        lappend result [placed_rect $leaf [lrange $rect 0 3]]
    }
    return $result
}

proc placed_keepouts {leaf layer} {
    global leaf_data
    set result {}
    foreach rect [dict get $leaf_data $leaf $layer] {
        lappend result [placed_rect $leaf $rect]
    }
    return $result
}

proc centre_y {rects} {
    set low 1e9
    set high -1e9
    foreach rect $rects {
        set low [expr {min($low, [lindex $rect 1])}]
        set high [expr {max($high, [lindex $rect 3])}]
    }
    return [expr {($low + $high) / 2.0}]
}

proc by_height {rects} {
    return [lsort -real -index 1 $rects]
}

# TopVia1 rows and via area height
proc tv1_rows {height} {
    global tv1_pitch tv1_span
    return [expr {int(floor(($height + $tv1_span) / $tv1_pitch + 1e-6))}]
}

proc tv1_height {rows} {
    global tv1_pitch tv1_span
    return [expr {$rows * $tv1_pitch - $tv1_span}]
}

# Rail landing's TopMetal1 edge facing the PAD plate
proc rail_edge {plate side} {
    global tv1_inset rail_rows_spared
    lassign $plate x1 y1 x2 y2
    set height [tv1_height [expr {[tv1_rows [expr {$y2 - $y1}]] - $rail_rows_spared}]]
    if {$side eq "top"} {
        return [expr {$y1 + $height + $tv1_inset}]
    }
    return [expr {$y2 - $height - $tv1_inset}]
}

# Rows of slots in a wide plate, so that no square of the slit width stays solid
proc slots {region rows height protect} {
    global slot_length slit_width
    lassign $region x1 y1 x2 y2
    set margin [expr {($slit_width - 2 * $slot_length) / 2.0}]
    set result {}
    foreach y $rows {
        if {$y - $height / 2.0 <= $y1 || $y + $height / 2.0 >= $y2} {
            continue
        }
        for {set x [expr {$x1 + $margin}]} {$x < $x2 - $margin} {set x [expr {$x + 2 * $slot_length}]} {
            set slot [list $x [expr {$y - $height / 2.0}] [expr {min($x + $slot_length, $x2 - $margin)}] [expr {$y + $height / 2.0}]]
            foreach piece [rects_less [list $slot] $protect 0.0] {
                if {[lindex $piece 2] - [lindex $piece 0] >= $slot_length / 3.0} {
                    lappend result $piece
                }
            }
        }
    }
    return $result
}

proc largest {rects} {
    set best {}
    foreach rect $rects {
        if {$best eq {} || [rect_area $rect] > [rect_area $best]} {
            set best $rect
        }
    }
    return $best
}

# TopMetal1 band over a PAD plate
proc pad_band {low high pad} {
    global tm1_space tv1_inset
    lassign $pad x1 y1 x2 y2
    set rows [tv1_rows [expr {$y2 - $y1}]]
    while {$rows > 1 && [tv1_height $rows] + 2 * $tv1_inset > $y2 - $y1 + 1e-6} {
        incr rows -1
    }
    set half [expr {([tv1_height $rows] + 2 * $tv1_inset) / 2.0}]
    set centre [expr {($y1 + $y2) / 2.0}]
    return [list [expr {max([rail_edge $low top] + $tm1_space, $centre - $half)}] \
        [expr {min([rail_edge $high bottom] - $tm1_space, $centre + $half)}]]
}

load rx_core -silent
tech unlock *

lassign [leaf_size rail_clamp] clamp_w clamp_h
lassign [leaf_size clamp_driver] driver_w driver_h
set detector_h [lindex [leaf_size rc_detector] 1]
set down_w [lindex [leaf_size diode_down] 0]

# CLAMP BANDS
# net, band, finger and strip edges, lowest first
set bands {}
foreach net {VDD VSS} {
    foreach rect [port_rects rail_clamp $net] {
        lassign $rect x1 y1 x2 y2
        lappend bands [list $net $y1 $y2]
        set band_x1 $x1
        set band_x2 $x2
    }
}
set bands [lsort -real -index 1 $bands]
set band_count [llength $bands]
for {set index 0} {$index < $band_count} {incr index} {
    lassign [lindex $bands $index] net y1 y2
    set below [expr {$index > 0 ? $y1 - [lindex $bands [expr {$index - 1}] 2] : $tm2_wide_space}]
    set above [expr {$index < $band_count - 1 ? [lindex $bands [expr {$index + 1}] 1] - $y2 : $tm2_wide_space}]
    lappend band_metal [list $net $y1 $y2 \
        [expr {$y1 + max(0.0, ($tm1_space - $below) / 2.0)}] [expr {$y2 - max(0.0, ($tm1_space - $above) / 2.0)}] \
        [expr {$y1 + max(0.0, ($tm2_wide_space - $below) / 2.0)}] [expr {$y2 - max(0.0, ($tm2_wide_space - $above) / 2.0)}]]
}

set boundaries {}
for {set index 0} {$index < $band_count - 1} {incr index} {
    lappend boundaries [expr {([lindex $bands $index 2] + [lindex $bands [expr {$index + 1}] 1]) / 2.0}]
}

# FLOOR PLAN
# detector, driver, clamp, diode_down, diode_up
set driver_x [expr {$detector_h + $trig_gap}]
set driver_y [expr {($clamp_h - $driver_h) / 2.0}]
set clamp_x [expr {$driver_x + $driver_w + $leaf_gap}]
set clamp_right [expr {$clamp_x + $clamp_w}]
place_leaf clamp_driver 0 $driver_x $driver_y
place_leaf rail_clamp 0 $clamp_x 0
set keepout_tm1 {}
foreach leaf {clamp_driver rail_clamp} {
    lappend keepout_tm1 {*}[grown [placed_keepouts $leaf tm1] $tm1_space]
}

# The detector stands on its side, so that its VDD and VSS landings sit one above the other at
# its right edge. The gap between them meets a VDD-to-VSS band gap whose two fingers cross the
# driver clear of its top metal, the one nearest the driver's TRIG.
set driver_trig [lindex [placed_ports clamp_driver TRIG] 0]
set trig_y [expr {([lindex $driver_trig 1] + [lindex $driver_trig 3]) / 2.0}]
set detector_vdd [lindex [port_rects rc_detector VDD] 0]
set detector_vss [lindex [port_rects rc_detector VSS] 0]
set detector_split [expr {([lindex $detector_vdd 2] + [lindex $detector_vss 0]) / 2.0}]
set split {}
for {set index 0} {$index < $band_count - 1} {incr index} {
    set lower [lindex $band_metal $index]
    set upper [lindex $band_metal [expr {$index + 1}]]
    if {[lindex $lower 0] ne "VDD" || [lindex $upper 0] ne "VSS"} {
        continue
    }
    set crossing [list 0.0 [lindex $lower 3] $clamp_x [lindex $upper 4]]
    set clear 1
    foreach keepout $keepout_tm1 {
        if {[rect_and $crossing $keepout] ne {}} {
            set clear 0
        }
    }
    set candidate [lindex $boundaries $index]
    if {$clear && ($split eq {} || abs($candidate - $trig_y) < abs($split - $trig_y))} {
        set split $candidate
    }
}
if {$split eq {}} {
    error "rx_core: no VDD and VSS finger pair crosses the driver clear of its top metal"
}
place_leaf rc_detector 270 $detector_h [expr {$split - $detector_split}]

# diode_down is mirrored, so that its guard ring's landing faces the clamp and the PAD side stays
# free.
set middle {}
foreach band $band_metal {
    lassign $band net y1 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    if {$net eq "VSS" && ($middle eq {} || abs($centre - $clamp_h / 2.0) < abs([lindex $middle 7] - $clamp_h / 2.0))} {
        set middle [concat $band $centre]
    }
}
set down_left [expr {$clamp_right + $leaf_gap}]
place_leaf diode_down h [expr {$down_left + $down_w}] [expr {[lindex $middle 7] - [centre_y [port_rects diode_down VSS]]}]
set down_pad [lindex [placed_ports diode_down PAD] 0]
lassign [by_height [placed_ports diode_down VSS]] down_low down_high
set guard [lindex [placed_ports diode_down VDD] 0]
set axis [centre_y [list $down_pad]]
set wing_right [expr {max([lindex $down_low 2], [lindex $down_high 2]) + $tv1_inset}]
set up_x [expr {$down_left + $down_w + $well_gap}]
place_leaf diode_up 0 $up_x [expr {$axis - [centre_y [port_rects diode_up PAD]]}]
set up_pad [lindex [placed_ports diode_up PAD] 0]
lassign [by_height [placed_ports diode_up VDD]] up_low up_high
set up_left [expr {[lindex $up_low 0] - $tv1_inset}]
set up_right [expr {[lindex $up_low 2] + $tv1_inset}]

# SHAPES BY NET
# A landing pairs a Metal5 plate with the TopMetal1 rectangle that takes TopVia1 on it.
foreach net {VDD VSS PAD} {
    set tm1($net) {}
    set tm2($net) {}
    set landings($net) {}
}

# PAD STRAP
# TopMetal1 covers each PAD plate and bridges the gap between the diodes at the height of
# diode_down's band, kept clear of both diodes' rail metal. The TopMetal2 landing covers the bridge
# and stops short of the plates, because over a plate it sits beside the rail metal and added about
# 3 fF at PAD.
set down_band [pad_band $down_low $down_high $down_pad]
set up_band [pad_band $up_low $up_high $up_pad]
set down_pad_tm1 [list [expr {[lindex $down_pad 0] - $tv1_inset}] [lindex $down_band 0] \
    [expr {[lindex $down_pad 2] + $tv1_inset}] [lindex $down_band 1]]
set up_pad_tm1 [list [expr {[lindex $up_pad 0] - $tv1_inset}] [lindex $up_band 0] \
    [expr {[lindex $up_pad 2] + $tv1_inset}] [lindex $up_band 1]]
set bridge [list [lindex $down_pad_tm1 2] [expr {max([lindex $down_band 0], [rail_edge $up_low top] + $tm1_space)}] \
    [lindex $up_pad_tm1 0] [expr {min([lindex $down_band 1], [rail_edge $up_high bottom] - $tm1_space)}]]
set landing [list [expr {[lindex $bridge 0] + $landing_gap}] [lindex $bridge 1] \
    [expr {[lindex $bridge 2] - $landing_gap}] [lindex $bridge 3]]
lappend tm1(PAD) $down_pad_tm1 $bridge $up_pad_tm1
lappend tm2(PAD) $landing
lappend landings(PAD) [list $down_pad $down_pad_tm1] [list $up_pad $up_pad_tm1]

# GUARD RING ISLAND
lassign $guard gx1 gy1 gx2 gy2
set island [list [expr {$gx1 - 0.5}] [expr {max($gy1 - $tv1_inset, [rail_edge $down_low top] + $tm1_space)}] \
    [expr {$gx2 + $tv1_inset}] [expr {min($gy2 + $tv1_inset, [rail_edge $down_high bottom] - $tm1_space)}]]
lappend tm1(VDD) $island
lappend tm2(VDD) $island
lappend landings(VDD) [list $guard $island]

# FINGERS AND STRIPS
set fingers_left [lindex [placed_ports rc_detector VDD] 0 0]
foreach band $band_metal {
    lassign $band net y1 y2 finger_low finger_high strip_low strip_high
    set finger [list $fingers_left $finger_low $clamp_right $finger_high]
    set strip [list [expr {$clamp_x + $band_x1}] $strip_low $clamp_right $strip_high]
    if {$net eq "VSS"} {
        lset finger 2 [expr {$clamp_right + $tm1_space + 0.5}]
    } else {
        lset strip 2 [expr {$clamp_right + $tm2_space + 0.5}]
    }
    if {$y1 == [lindex $middle 1]} {
        lset finger 2 [expr {[lindex $island 0] - $tm1_space}]
    }
    lappend tm1($net) {*}[rects_less [list $finger] $keepout_tm1 $tm1_space]
    lappend tm2($net) $strip
    lappend landings($net) [list [list [expr {$clamp_x + $band_x1}] $y1 [expr {$clamp_x + $band_x2}] $y2] \
        [list [expr {$clamp_x + $band_x1}] $finger_low $clamp_right $finger_high]]
}

# VSS WING
set wing [list [expr {$clamp_right + $tm1_space}] [lindex $band_metal 0 3] $wing_right [lindex $band_metal end 4]]
set slot [list $clamp_right [rail_edge $down_low top] [expr {$wing_right + $tm1_space}] [rail_edge $down_high bottom]]
set arm_low [list $clamp_right [lindex $middle 3] $wing_right [lindex $slot 1]]
set arm_high [list $clamp_right [lindex $slot 3] $wing_right [lindex $middle 4]]
set wing_slots [slots $wing $boundaries $tm1_space [grown [list $down_low $down_high] 1.0]]
lappend tm1(VSS) {*}[rects_less [list $wing] [concat [list $slot] $wing_slots] 0.0] $arm_low $arm_high
set plate_low [list [lindex $wing 0] [expr {[lindex $down_low 1] - $tv1_inset}] $wing_right [lindex $slot 1]]
set plate_high [list [lindex $wing 0] [lindex $slot 3] $wing_right [expr {[lindex $down_high 3] + $tv1_inset}]]
lappend landings(VSS) [list $down_low $plate_low] [list $down_high $plate_high]

# VDD SPINE AND SHEET
# Over the wing TopMetal2 is VDD alone, so the VSS strips stop at the clamp's edge.
set vdd_low 1e9
set vdd_high -1e9
foreach band $band_metal {
    if {[lindex $band 0] eq "VDD"} {
        set vdd_low [expr {min($vdd_low, [lindex $band 5])}]
        set vdd_high [expr {max($vdd_high, [lindex $band 6])}]
    }
}
set spine_left [expr {$wing_right + $tm1_space}]
set spine [list $spine_left $vdd_low [expr {$up_right + $spine_margin}] $vdd_high]
set hole [rect_grow $bridge $bridge_clearance]
lset hole 0 $wing_right
lset hole 2 $up_left
set up_slot_keepout [list $up_left [rail_edge $up_low top] \
    [expr {[lindex $up_pad_tm1 2] + $tm1_space}] [rail_edge $up_high bottom]]
set spine_slots [slots $spine $boundaries $tm1_space [grown [list $up_low $up_high] 1.0]]
set spine_tm1 [rects_less [list $spine] [concat [list $hole $up_slot_keepout] $spine_slots] 0.0]
set sheet [list [expr {$clamp_right + $tm2_space}] $vdd_low [lindex $spine 2] $vdd_high]
set sheet_slots [slots $sheet $boundaries $tm2_space {}]
set spine_tm2 [rects_less [list $sheet] [concat [grown $tm1(PAD) $pad_clearance] [grown $tm2(PAD) $pad_clearance] \
    [list [rect_grow $hole $tv1_inset]] $sheet_slots] $tm2_width]
lappend tm1(VDD) {*}$spine_tm1
lappend tm2(VDD) {*}$spine_tm2
set up_low_arm [list $up_left [expr {[lindex $up_low 1] - $tv1_inset}] $up_right [rail_edge $up_low top]]
set up_high_arm [list $up_left [rail_edge $up_high bottom] $up_right [expr {[lindex $up_high 3] + $tv1_inset}]]
lappend landings(VDD) [list $up_low $up_low_arm] [list $up_high $up_high_arm]

# DRIVER AND DETECTOR SUPPLIES
set detector_keepout [grown [placed_keepouts rc_detector tm1] $tm1_space]
foreach net {VDD VSS} {
    set tm1($net) [rects_less $tm1($net) $detector_keepout $tm1_space]
}
foreach leaf {clamp_driver rc_detector} {
    foreach net {VDD VSS} {
        set found 0
        foreach plate [placed_ports $leaf $net] {
            foreach piece $tm1($net) {
                if {[rect_and $plate $piece] ne {}} {
                    lappend landings($net) [list $plate $piece]
                    set found 1
                }
            }
        }
        if {!$found} {
            error "rx_core: no finger of $net crosses the $net plate of $leaf"
        }
    }
}

# GATE AND TRIG STRAPS ON METAL3
set driver_gate [lindex [port_rects clamp_driver GATE] 0]
if {[lindex $driver_gate 4] ne "30/0"} {
    error "rx_core: the driver's GATE is expected on Metal3"
}
set driver_gate [lindex [placed_ports clamp_driver GATE] 0]
set clamp_gate [lindex [placed_ports rail_clamp GATE] 0]
set gate_low [expr {max([lindex $driver_gate 1], [lindex $clamp_gate 1])}]
set gate_high [expr {min([lindex $driver_gate 3], [lindex $clamp_gate 3])}]
if {$gate_high <= $gate_low} {
    error "rx_core: the driver's and the clamp's GATE columns do not face each other"
}
paint_rect m3 [list [expr {[lindex $driver_gate 2] - $gate_overlap}] $gate_low \
    [expr {[lindex $clamp_gate 0] + $gate_overlap}] $gate_high]

set detector_trig [lindex [placed_ports rc_detector TRIG] 0]
set driver_trig [lindex [placed_ports clamp_driver TRIG] 0]
lassign $detector_trig tx1 ty1 tx2 ty2
lassign $driver_trig dx1 dy1 dx2 dy2
if {[lindex [port_rects clamp_driver TRIG] 0 4] ne "30/0" || abs($dx1 - $driver_x) > 1.0} {
    error "rx_core: the driver's TRIG is expected on Metal3 at its left edge"
}
set half [expr {$trig_width / 2.0}]
set start_y [expr {($ty1 + $ty2) / 2.0}]
set end_y [expr {($dy1 + $dy2) / 2.0}]
set jog_x [expr {($tx2 + $driver_x) / 2.0}]
paint_rect m3 [list [expr {$tx2 - 0.5}] [expr {$start_y - $half}] [expr {$jog_x + $half}] [expr {$start_y + $half}]]
paint_rect m3 [list [expr {$jog_x - $half}] [expr {min($start_y, $end_y) - $half}] \
    [expr {$jog_x + $half}] [expr {max($start_y, $end_y) + $half}]]
paint_rect m3 [list [expr {$jog_x - $half}] $dy1 [expr {$dx1 + 0.5}] $dy2]

# PAINT
foreach net {VDD VSS PAD} {
    foreach rect $tm1($net) {
        paint_rect m6 $rect
    }
    foreach rect $tm2($net) {
        paint_rect m7 $rect
    }
}

# TOPVIA1
foreach net {VDD VSS PAD} {
    foreach pair $landings($net) {
        lassign $pair plate metal
        set area [rect_and $plate [rect_grow $metal [expr {-$tv1_inset}]]]
        if {$area ne {} && [rect_width $area] >= $tv1_smallest} {
            paint_rect via5 $area
        }
    }
}

# TOPVIA2
foreach net {VDD VSS PAD} {
    foreach lower $tm1($net) {
        foreach upper $tm2($net) {
            set area [rect_and $lower $upper]
            if {$area ne {} && [rect_width $area] >= $tv2_area} {
                paint_rect via6 $area
            }
        }
    }
}

# PORTS
port_label PAD metal7 $landing 1
port_label VDD metal7 [largest $spine_tm2] 2
port_label VSS metal7 [largest $tm2(VSS)] 3

# OUTPUT
select top cell
puts "rx_core size [box values] um"
file mkdir build/layout
gds write build/layout/rx_core.gds
quit -noprompt
