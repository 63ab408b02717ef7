# SIZES
set finger_width       5.0    ;# um per finger (schematic w over ng)
set finger_length      0.45
set pair_count         7      ;# ng=2 pairs, each sharing one drain stripe
set source_columns     2      ;# contact columns on a source stripe
set tap_columns        2      ;# contact columns on the P+ ring
set drain_via_columns  2      ;# Via1 columns on a drain stripe, a third would crowd the source Metal1
set strap_via_columns  3      ;# Via2 columns on a drain strap, no VSS Metal2 beside it
set rail_extent        11.90  ;# core edge beyond the diffusion ends, so the VSS plates stay 9.1 um tall
set strap_extension    0.36   ;# drain straps past the Metal1 stripes, two more Via2 rows, short of the VSS frame
set strap_gap          2.00   ;# drain strap end to the VSS Metal2, 1 fF less at PAD than 0.6 um
set plate_gap          2.45   ;# PAD plate to the VSS plates, 0.7 fF less at PAD than 1.5 um
set pad_overhang       0.54   ;# PAD plate beyond the outer drain straps, one more Via3 and Via4 column
set guard_distance     15.0   ;# N+ diffusion (drains and outer sources) to the guard ring's n-well
set guard_columns      2      ;# contact columns on the N+ guard ring
set landing_height     4.0    ;# VDD via stack on the guard ring

# KIT RULES
set contact       0.16
set contact_space 0.18
set contact_gate  0.11
set diff_margin   0.07
set tap_space     0.21
set plate_margin  0.62   ;# plates beyond the P+ ring
set guard_margin  0.31   ;# n-well around the guard ring's N+
set poly_contact  0.45   ;# gate edge to poly contact centre, away from the drain Metal1
set poly_space    0.07
set via           0.19
set via_space     0.22
set array_space   0.29   ;# Vn.b1, one direction of an array above 3 x 3
set via_border    0.005  ;# cut inside a drawn via region
set via_side      0.01   ;# metal beside a via region
set endcap        0.05   ;# metal beyond the last cut of a row
set region_gap    0.20   ;# between separate contact regions of the rings
set inset         0.05   ;# via arrays inside their plates

proc paint_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc label_rect {text layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $text c $layer
    select area label
    port make
    select clear
}

# A large via region would get array_space both ways. Single columns need it across only, so they
# hold about a fifth more cuts on the same plate.
proc via_columns {layers x1 y1 x2 y2} {
    global via via_border array_space
    set pitch [expr {$via + $array_space}]
    set count [expr {int(floor(($x2 - $x1 - $via - 2 * $via_border) / $pitch + 1e-6)) + 1}]
    set start [expr {round((($x1 + $x2 - ($count - 1) * $pitch) / 2 - $via / 2 - $via_border) * 200) / 200.0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + $k * $pitch}]
        foreach layer $layers {
            paint_rect $layer $x $y1 [expr {$x + $via + 2 * $via_border}] $y2
        }
    }
}

proc span {columns size space} {
    return [expr {$columns * $size + ($columns - 1) * $space}]
}

# DERIVED GEOMETRY
set drain_diff   [expr {[span 1 $contact $contact_space] + 2 * $contact_gate}]
set source_cont  [span $source_columns $contact $contact_space]
set source_diff  [expr {$source_cont + 2 * $contact_gate}]
set outer_diff   [expr {$source_cont + $contact_gate + $diff_margin}]
set tap_cont     [span $tap_columns $contact $contact_space]
set tap_width    [expr {$tap_cont + 2 * $diff_margin}]
set pair_pitch   [expr {2 * $finger_length + $drain_diff + $source_diff}]
set drain_via    [expr {[span $drain_via_columns $via $via_space] + 2 * $via_border}]
set drain_metal  [expr {$drain_via + 2 * $via_side}]
set strap_via    [expr {[span $strap_via_columns $via $via_space] + 2 * $via_border}]
set strap_metal  [expr {$strap_via + 2 * $via_side}]
set source_metal $source_cont
set poly_end     [expr {$poly_contact + $contact / 2 + $diff_margin}]

set guard_tap    [expr {[span $guard_columns $contact $contact_space] + 2 * $diff_margin}]
set guard_width  [expr {$guard_tap + 2 * $guard_margin}]

# The core sits inside the guard ring, whose n-well lies guard_distance from the N+ diffusion.
set core_x [expr {$guard_width + $guard_distance - ($plate_margin + $tap_width + $tap_space)}]
set core_y [expr {$guard_width + $guard_distance - $rail_extent}]

# x: plate edge at core_x, then P+ ring, outer source, pairs
set tap_x0   [expr {$core_x + $plate_margin}]
set tap_x1   [expr {$tap_x0 + $tap_width}]
set gate_x0  [expr {$tap_x1 + $tap_space + $outer_diff}]
set gate_x1  [expr {$gate_x0 + ($pair_count - 1) * $pair_pitch + 2 * $finger_length + $drain_diff}]
set tap_x3   [expr {$gate_x1 + $outer_diff + $tap_space + $tap_width}]
set tap_x2   [expr {$tap_x3 - $tap_width}]
set core_w   [expr {$tap_x3 + $plate_margin}]

# y: VSS plate from core_y, then P+ ring, fingers
set diff_y0  [expr {$core_y + $rail_extent}]
set diff_y1  [expr {$diff_y0 + $finger_width}]
set tap_y1   [expr {$diff_y0 - $poly_end - $poly_space}]
set tap_y0   [expr {$tap_y1 - $tap_width}]
set tap_y2   [expr {$diff_y1 + $poly_end + $poly_space}]
set tap_y3   [expr {$tap_y2 + $tap_width}]
set core_h   [expr {$diff_y1 + $rail_extent}]

set cell_w   [expr {$gate_x1 + $outer_diff + $guard_distance + $guard_width}]
set cell_h   [expr {$diff_y1 + $guard_distance + $guard_width}]

set drains {}
set sources [list [expr {$gate_x0 - $contact_gate - $source_cont / 2}]]
for {set k 0} {$k < $pair_count} {incr k} {
    set gate_left [expr {$gate_x0 + $k * $pair_pitch}]
    lappend drains [expr {$gate_left + $finger_length + $drain_diff / 2}]
    lappend sources [expr {$gate_left + 2 * $finger_length + $drain_diff + $source_diff / 2}]
}

# TRANSISTOR PAIRS
load diode_down_pair -silent
set pair [dict merge [sg13g2::sg13_hv_nmos_defaults] [list \
    w $finger_width l $finger_length nf 2 m 1 guard 0 ccols 1 \
    gate_ring 0 conn_gates 1 topc 1 botc 1 doports 0 \
    viasrc 0 viadrn 0 viagate 0 gate_to_polycont $poly_contact]]
sg13g2::sg13_hv_nmos_draw $pair

load diode_down_placed -silent
set diff_mid [expr {($diff_y0 + $diff_y1) / 2}]
foreach x $drains {
    getcell diode_down_pair child 0 0 parent [format %.3fum $x] [format %.3fum $diff_mid]
}
flatten diode_down
load diode_down
tech unlock *

# SOURCE STRIPES
# Neighbouring pairs' outer stripes are merged into one stripe with more contact columns.
foreach x [lrange $sources 1 end-1] {
    paint_rect hvndiff [expr {$x - $source_diff / 2}] $diff_y0 [expr {$x + $source_diff / 2}] $diff_y1
}
set first [lindex $sources 0]
set last [lindex $sources end]
paint_rect hvndiff [expr {$first - $source_cont / 2 - $diff_margin}] $diff_y0 $gate_x0 $diff_y1
paint_rect hvndiff $gate_x1 $diff_y0 [expr {$last + $source_cont / 2 + $diff_margin}] $diff_y1
foreach x $sources {
    paint_rect hvndc [expr {$x - $source_cont / 2}] [expr {$diff_y0 + $diff_margin}] \
        [expr {$x + $source_cont / 2}] [expr {$diff_y1 - $diff_margin}]
}

# P+ RING
paint_rect hvpsd $tap_x0 $tap_y0 $tap_x3 $tap_y1
paint_rect hvpsd $tap_x0 $tap_y2 $tap_x3 $tap_y3
paint_rect hvpsd $tap_x0 $tap_y0 $tap_x1 $tap_y3
paint_rect hvpsd $tap_x2 $tap_y0 $tap_x3 $tap_y3
set ring_gap [expr {$tap_width + $region_gap}]
paint_rect hvpsc [expr {$tap_x0 + $diff_margin}] [expr {$tap_y0 + $diff_margin}] \
    [expr {$tap_x3 - $diff_margin}] [expr {$tap_y1 - $diff_margin}]
paint_rect hvpsc [expr {$tap_x0 + $diff_margin}] [expr {$tap_y2 + $diff_margin}] \
    [expr {$tap_x3 - $diff_margin}] [expr {$tap_y3 - $diff_margin}]
foreach {x0 x1} [list $tap_x0 $tap_x1 $tap_x2 $tap_x3] {
    paint_rect hvpsc [expr {$x0 + $diff_margin}] [expr {$tap_y0 + $ring_gap}] \
        [expr {$x1 - $diff_margin}] [expr {$tap_y3 - $ring_gap}]
}

# N+ GUARD RING ON VDD
set guard_x1 [expr {$cell_w - $guard_width}]
set guard_y1 [expr {$cell_h - $guard_width}]
paint_rect nwell 0 0 $cell_w $guard_width
paint_rect nwell 0 $guard_y1 $cell_w $cell_h
paint_rect nwell 0 0 $guard_width $cell_h
paint_rect nwell $guard_x1 0 $cell_w $cell_h
set inner [expr {$guard_margin + $guard_tap}]
set outer [expr {$cell_w - $guard_margin}]
set top   [expr {$cell_h - $guard_margin}]
paint_rect nsd $guard_margin $guard_margin $outer $inner
paint_rect nsd $guard_margin [expr {$cell_h - $inner}] $outer $top
paint_rect nsd $guard_margin $guard_margin $inner $top
paint_rect nsd [expr {$cell_w - $inner}] $guard_margin $outer $top
set edge [expr {$guard_margin + $diff_margin}]
set gap  [expr {$guard_margin + $guard_tap + $region_gap}]
paint_rect nsc $edge $edge [expr {$cell_w - $edge}] [expr {$inner - $diff_margin}]
paint_rect nsc $edge [expr {$cell_h - $inner + $diff_margin}] [expr {$cell_w - $edge}] [expr {$cell_h - $edge}]
paint_rect nsc $edge $gap [expr {$inner - $diff_margin}] [expr {$cell_h - $gap}]
paint_rect nsc [expr {$cell_w - $inner + $diff_margin}] $gap [expr {$cell_w - $edge}] [expr {$cell_h - $gap}]
paint_rect m1 $guard_margin $guard_margin $outer $inner
paint_rect m1 $guard_margin [expr {$cell_h - $inner}] $outer $top
paint_rect m1 $guard_margin $guard_margin $inner $top
paint_rect m1 [expr {$cell_w - $inner}] $guard_margin $outer $top

# The guard ring carries no ESD current, so one via stack on its right side brings it to Metal5.
set landing_y0 [expr {($cell_h - $landing_height) / 2}]
set landing_y1 [expr {($cell_h + $landing_height) / 2}]
foreach layer {m1 m2 m3 m4 m5} {
    paint_rect $layer $guard_x1 $landing_y0 $cell_w $landing_y1
}
foreach layer {via1 via2 via3 via4} {
    paint_rect $layer [expr {$guard_x1 + $inset}] [expr {$landing_y0 + $inset}] [expr {$cell_w - $inset}] [expr {$landing_y1 - $inset}]
}

# METAL1
# VSS is one frame of Metal1 over the P+ ring, the gate contacts and the plates, with the source
# stripes across it.
set frame_y0 [expr {$diff_y0 - $poly_contact + $contact / 2}]
set frame_y1 [expr {$diff_y1 + $poly_contact - $contact / 2}]
paint_rect m1 $core_x $core_y $core_w $frame_y0
paint_rect m1 $core_x $frame_y1 $core_w $core_h
paint_rect m1 $tap_x0 $tap_y0 [expr {$first + $source_metal / 2}] $tap_y3
paint_rect m1 [expr {$last - $source_metal / 2}] $tap_y0 $tap_x3 $tap_y3
foreach x $sources {
    paint_rect m1 [expr {$x - $source_metal / 2}] $tap_y0 [expr {$x + $source_metal / 2}] $tap_y3
}
set stripe_y0 [expr {$diff_y0 + $diff_margin - $endcap}]
set stripe_y1 [expr {$diff_y1 - $diff_margin + $endcap}]
foreach x $drains {
    paint_rect m1 [expr {$x - $drain_metal / 2}] $stripe_y0 [expr {$x + $drain_metal / 2}] $stripe_y1
}

# METAL2
# The source stripes carry no Metal2, so the drain straps see no VSS beside them.
set strap_y0 [expr {$stripe_y0 - $strap_extension}]
set strap_y1 [expr {$stripe_y1 + $strap_extension}]
set frame_m2_y0 [expr {$strap_y0 - $strap_gap}]
set frame_m2_y1 [expr {$strap_y1 + $strap_gap}]
paint_rect m2 $core_x $core_y $core_w $frame_m2_y0
paint_rect m2 $core_x $frame_m2_y1 $core_w $core_h
foreach x $drains {
    paint_rect m2 [expr {$x - $strap_metal / 2}] $strap_y0 [expr {$x + $strap_metal / 2}] $strap_y1
}

# VIA1
via_columns via1 [expr {$core_x + $inset}] [expr {$core_y + $inset}] [expr {$core_w - $inset}] [expr {$frame_m2_y0 - $inset}]
via_columns via1 [expr {$core_x + $inset}] [expr {$frame_m2_y1 + $inset}] [expr {$core_w - $inset}] [expr {$core_h - $inset}]
foreach x $drains {
    paint_rect via1 [expr {$x - $drain_via / 2}] [expr {$stripe_y0 + $endcap - $via_border}] \
        [expr {$x + $drain_via / 2}] [expr {$stripe_y1 - $endcap + $via_border}]
}

# PLATES, METAL3 TO METAL5
# The PAD plate covers the drain straps end to end, and the VSS plates keep plate_gap from it.
# rx_core lands one TopVia1 row per 0.84 um of VSS plate height (11 rows from 9.02 um), so a
# shorter plate costs bus resistance.
set pad_x0 [expr {[lindex $drains 0] - $drain_metal / 2 - $pad_overhang}]
set pad_x1 [expr {[lindex $drains end] + $drain_metal / 2 + $pad_overhang}]
set pad_y0 $strap_y0
set pad_y1 $strap_y1
set rail_top    [expr {$pad_y0 - $plate_gap}]
set rail_bottom [expr {$pad_y1 + $plate_gap}]
foreach layer {m3 m4 m5} {
    paint_rect $layer $core_x $core_y $core_w $rail_top
    paint_rect $layer $core_x $rail_bottom $core_w $core_h
    paint_rect $layer $pad_x0 $pad_y0 $pad_x1 $pad_y1
}

# VIA2 TO VIA4
via_columns via2 [expr {$core_x + $inset}] [expr {$core_y + $inset}] [expr {$core_w - $inset}] [expr {min($rail_top, $frame_m2_y0) - $inset}]
via_columns via2 [expr {$core_x + $inset}] [expr {max($rail_bottom, $frame_m2_y1) + $inset}] [expr {$core_w - $inset}] [expr {$core_h - $inset}]
foreach x $drains {
    paint_rect via2 [expr {$x - $strap_via / 2}] [expr {$strap_y0 + $endcap - $via_border}] \
        [expr {$x + $strap_via / 2}] [expr {$strap_y1 - $endcap + $via_border}]
}
via_columns {via3 via4} [expr {$core_x + $inset}] [expr {$core_y + $inset}] [expr {$core_w - $inset}] [expr {$rail_top - $inset}]
via_columns {via3 via4} [expr {$core_x + $inset}] [expr {$rail_bottom + $inset}] [expr {$core_w - $inset}] [expr {$core_h - $inset}]
via_columns {via3 via4} [expr {$pad_x0 + $inset}] [expr {$pad_y0 + $inset}] [expr {$pad_x1 - $inset}] [expr {$pad_y1 - $inset}]

# PORTS
label_rect PAD metal5 $pad_x0 $pad_y0 $pad_x1 $pad_y1
label_rect VSS metal5 $core_x $core_y $core_w $rail_top
label_rect VSS metal5 $core_x $rail_bottom $core_w $core_h
label_rect VDD metal5 $guard_x1 $landing_y0 $cell_w $landing_y1

# OUTPUT
select top cell
puts "diode_down bounding box [box values] um, [format %.3f $cell_w] x [format %.3f $cell_h]"
file mkdir build/layout
gds write build/layout/diode_down.gds
quit -noprompt
