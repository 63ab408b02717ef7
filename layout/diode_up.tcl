# SIZES
set finger_width       5.4    ;# um per finger (schematic w over ng)
set finger_length      0.8
set pair_count         7      ;# ng=2 pairs, each sharing one drain stripe
set source_columns     2      ;# contact columns on a source stripe
set tap_columns        2      ;# contact columns on the N+ tap ring
set drain_via_columns  2      ;# Via1 columns on a drain stripe, a third costs 2 fF at PAD
set strap_via_columns  3      ;# Via2 columns on a drain strap, no VDD Metal2 beside it
set rail_plate_height  9.00   ;# VDD plates below and above the fingers, 10 TopVia1 rows in rx_core
set strap_extension    0.00   ;# drain straps past the Metal1 stripes, over the VDD Metal1 frame
set strap_gap          2.80   ;# drain strap end to the VDD Metal2
set plate_extension    0.16   ;# PAD plate past the drain straps, 5.68 um for one more TopVia1 row
set plate_gap          3.30   ;# PAD plate to the VDD plates, Metal3 to Metal5
set pad_overhang       0.30   ;# PAD plate beyond the outer drain stripes

# KIT RULES
set contact       0.16
set contact_space 0.18
set contact_gate  0.11
set diff_margin   0.07
set tap_space     0.21
set well_margin   0.62   ;# n-well around thick-oxide diffusion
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

# A large via region would get array_space both ways. Single lines need it across only, so they
# hold about a fifth more cuts on the same plate. Each field runs its lines the way that holds more.
proc via_field {layers x1 y1 x2 y2} {
    global via via_space via_border array_space
    set pitch [expr {$via + $array_space}]
    set step [expr {$via + $via_space}]
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set lines_x [expr {int(floor(($width - $via - 2 * $via_border) / $pitch + 1e-6)) + 1}]
    set lines_y [expr {int(floor(($height - $via - 2 * $via_border) / $pitch + 1e-6)) + 1}]
    set cuts_x [expr {int(floor(($width - 2 * $via_border + $via_space) / $step + 1e-6))}]
    set cuts_y [expr {int(floor(($height - 2 * $via_border + $via_space) / $step + 1e-6))}]
    set upright [expr {$lines_x * $cuts_y >= $lines_y * $cuts_x}]
    set count [expr {$upright ? $lines_x : $lines_y}]
    set low [expr {$upright ? $x1 : $y1}]
    set high [expr {$upright ? $x2 : $y2}]
    set start [expr {round((($low + $high - ($count - 1) * $pitch) / 2 - $via / 2 - $via_border) * 200) / 200.0}]
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$start + $k * $pitch}]
        set b [expr {$a + $via + 2 * $via_border}]
        foreach layer $layers {
            if {$upright} {
                paint_rect $layer $a $y1 $b $y2
            } else {
                paint_rect $layer $x1 $a $x2 $b
            }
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

# x: well edge at 0, then tap ring, outer source, pairs
set tap_x0   $well_margin
set tap_x1   [expr {$tap_x0 + $tap_width}]
set gate_x0  [expr {$tap_x1 + $tap_space + $outer_diff}]
set gate_x1  [expr {$gate_x0 + ($pair_count - 1) * $pair_pitch + 2 * $finger_length + $drain_diff}]
set tap_x3   [expr {$gate_x1 + $outer_diff + $tap_space + $tap_width}]
set tap_x2   [expr {$tap_x3 - $tap_width}]
set cell_w   [expr {$tap_x3 + $well_margin}]

# y: VDD plate from 0, PAD plate from plate_gap above it, then tap ring, fingers
set diff_y0  [expr {$rail_plate_height + $plate_gap + $plate_extension + $strap_extension - $diff_margin + $endcap}]
set diff_y1  [expr {$diff_y0 + $finger_width}]
set tap_y1   [expr {$diff_y0 - $poly_end - $poly_space}]
set tap_y0   [expr {$tap_y1 - $tap_width}]
set tap_y2   [expr {$diff_y1 + $poly_end + $poly_space}]
set tap_y3   [expr {$tap_y2 + $tap_width}]
set cell_h   [expr {2 * $diff_y0 + $finger_width}]

set drains {}
set sources [list [expr {$gate_x0 - $contact_gate - $source_cont / 2}]]
for {set k 0} {$k < $pair_count} {incr k} {
    set gate_left [expr {$gate_x0 + $k * $pair_pitch}]
    lappend drains [expr {$gate_left + $finger_length + $drain_diff / 2}]
    lappend sources [expr {$gate_left + 2 * $finger_length + $drain_diff + $source_diff / 2}]
}

# TRANSISTOR PAIRS
load diode_up_pair -silent
set pair [dict merge [sg13g2::sg13_hv_pmos_defaults] [list \
    w $finger_width l $finger_length nf 2 m 1 guard 0 ccols 1 \
    gate_ring 0 conn_gates 1 topc 1 botc 1 doports 0 \
    viasrc 0 viadrn 0 viagate 0 gate_to_polycont $poly_contact]]
sg13g2::sg13_hv_pmos_draw $pair

load diode_up_placed -silent
set diff_mid [expr {($diff_y0 + $diff_y1) / 2}]
foreach x $drains {
    getcell diode_up_pair child 0 0 parent [format %.3fum $x] [format %.3fum $diff_mid]
}
flatten diode_up
load diode_up
tech unlock *

# SOURCE STRIPES
# Neighbouring pairs' outer stripes are merged into one stripe with more contact columns.
foreach x [lrange $sources 1 end-1] {
    paint_rect hvpdiff [expr {$x - $source_diff / 2}] $diff_y0 [expr {$x + $source_diff / 2}] $diff_y1
}
set first [lindex $sources 0]
set last [lindex $sources end]
paint_rect hvpdiff [expr {$first - $source_cont / 2 - $diff_margin}] $diff_y0 $gate_x0 $diff_y1
paint_rect hvpdiff $gate_x1 $diff_y0 [expr {$last + $source_cont / 2 + $diff_margin}] $diff_y1
foreach x $sources {
    paint_rect hvpdc [expr {$x - $source_cont / 2}] [expr {$diff_y0 + $diff_margin}] \
        [expr {$x + $source_cont / 2}] [expr {$diff_y1 - $diff_margin}]
}

# N+ TAP RING AND WELL
paint_rect nwell 0 [expr {$tap_y0 - $well_margin}] $cell_w [expr {$tap_y3 + $well_margin}]
paint_rect hvnsd $tap_x0 $tap_y0 $tap_x3 $tap_y1
paint_rect hvnsd $tap_x0 $tap_y2 $tap_x3 $tap_y3
paint_rect hvnsd $tap_x0 $tap_y0 $tap_x1 $tap_y3
paint_rect hvnsd $tap_x2 $tap_y0 $tap_x3 $tap_y3
set ring_gap [expr {$tap_width + $region_gap}]
paint_rect hvnsc [expr {$tap_x0 + $diff_margin}] [expr {$tap_y0 + $diff_margin}] \
    [expr {$tap_x3 - $diff_margin}] [expr {$tap_y1 - $diff_margin}]
paint_rect hvnsc [expr {$tap_x0 + $diff_margin}] [expr {$tap_y2 + $diff_margin}] \
    [expr {$tap_x3 - $diff_margin}] [expr {$tap_y3 - $diff_margin}]
foreach {x0 x1} [list $tap_x0 $tap_x1 $tap_x2 $tap_x3] {
    paint_rect hvnsc [expr {$x0 + $diff_margin}] [expr {$tap_y0 + $ring_gap}] \
        [expr {$x1 - $diff_margin}] [expr {$tap_y3 - $ring_gap}]
}

# METAL1
# VDD is one frame of Metal1 over the tap ring, the gate contacts and the plates, with the source
# stripes across it.
set frame_y0 [expr {$diff_y0 - $poly_contact + $contact / 2}]
set frame_y1 [expr {$diff_y1 + $poly_contact - $contact / 2}]
paint_rect m1 0 0 $cell_w $frame_y0
paint_rect m1 0 $frame_y1 $cell_w $cell_h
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
# The source stripes carry no Metal2, so the drain straps see no VDD beside them.
set strap_y0 [expr {$stripe_y0 - $strap_extension}]
set strap_y1 [expr {$stripe_y1 + $strap_extension}]
set frame_m2_y0 [expr {$strap_y0 - $strap_gap}]
set frame_m2_y1 [expr {$strap_y1 + $strap_gap}]
paint_rect m2 0 0 $cell_w $frame_m2_y0
paint_rect m2 0 $frame_m2_y1 $cell_w $cell_h
foreach x $drains {
    paint_rect m2 [expr {$x - $strap_metal / 2}] $strap_y0 [expr {$x + $strap_metal / 2}] $strap_y1
}

# VIA1
via_field via1 $inset $inset [expr {$cell_w - $inset}] [expr {$frame_m2_y0 - $inset}]
via_field via1 $inset [expr {$frame_m2_y1 + $inset}] [expr {$cell_w - $inset}] [expr {$cell_h - $inset}]
foreach x $drains {
    paint_rect via1 [expr {$x - $drain_via / 2}] [expr {$stripe_y0 + $endcap - $via_border}] \
        [expr {$x + $drain_via / 2}] [expr {$stripe_y1 - $endcap + $via_border}]
}

# PLATES, METAL3 TO METAL5
# The PAD plate covers the drain straps end to end and plate_extension beyond, and the VDD plates
# keep plate_gap from it. rx_core fits one TopVia1 row per 0.84 um of plate height (n rows from
# n x 0.84 - 0.22 um), so the PAD plate must stay 5.66 um tall for 6 rows and the VDD plates 8.18 um
# for 10.
set pad_x0 [expr {[lindex $drains 0] - $drain_metal / 2 - $pad_overhang}]
set pad_x1 [expr {[lindex $drains end] + $drain_metal / 2 + $pad_overhang}]
set pad_y0 [expr {$strap_y0 - $plate_extension}]
set pad_y1 [expr {$strap_y1 + $plate_extension}]
set rail_top    [expr {$pad_y0 - $plate_gap}]
set rail_bottom [expr {$pad_y1 + $plate_gap}]
foreach layer {m3 m4 m5} {
    paint_rect $layer 0 0 $cell_w $rail_top
    paint_rect $layer 0 $rail_bottom $cell_w $cell_h
    paint_rect $layer $pad_x0 $pad_y0 $pad_x1 $pad_y1
}

# VIA2 TO VIA4
via_field via2 $inset $inset [expr {$cell_w - $inset}] [expr {min($rail_top, $frame_m2_y0) - $inset}]
via_field via2 $inset [expr {max($rail_bottom, $frame_m2_y1) + $inset}] [expr {$cell_w - $inset}] [expr {$cell_h - $inset}]
foreach x $drains {
    paint_rect via2 [expr {$x - $strap_via / 2}] [expr {$strap_y0 + $endcap - $via_border}] \
        [expr {$x + $strap_via / 2}] [expr {$strap_y1 - $endcap + $via_border}]
}
via_field {via3 via4} $inset $inset [expr {$cell_w - $inset}] [expr {$rail_top - $inset}]
via_field {via3 via4} $inset [expr {$rail_bottom + $inset}] [expr {$cell_w - $inset}] [expr {$cell_h - $inset}]
via_field {via3 via4} [expr {$pad_x0 + $inset}] [expr {$pad_y0 + $inset}] [expr {$pad_x1 - $inset}] [expr {$pad_y1 - $inset}]

# PORTS
label_rect PAD metal5 $pad_x0 $pad_y0 $pad_x1 $pad_y1
label_rect VDD metal5 0 0 $cell_w $rail_top
label_rect VDD metal5 0 $rail_bottom $cell_w $cell_h

# OUTPUT
select top cell
puts "diode_up bounding box [box values] um, [format %.3f $cell_w] x [format %.3f $cell_h]"
file mkdir build/layout
gds write build/layout/diode_up.gds
quit -noprompt
