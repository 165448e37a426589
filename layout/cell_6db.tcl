# ---------------------------------------------------------------------------
# cell_6db.tcl
# Layout of the 6 dB bridged-T cell
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] island.tcl]
namespace upvar island line_w line_w clear clear stub stub spine_w spine_w space space \
    res_gap res_gap
set cell cell_6db

# ---------------------------------------------------------------------------
# Device sizes, as in xschem/cell_6db.sch
# ---------------------------------------------------------------------------
set finger_w     5.0     ;# um, every switch finger
set series_nf    51      ;# M1 M2, 255 um
set series_rows  3
set shunt_nf     33      ;# M3 M4, 165 um
set shunt_rows   2
set ra_nx        3       ;# RA1 RA2 RB RS, res_high_po_5p73 segments
set ra_l         1.32
set rb_nx        2
set rb_l         0.88
set rs_nx        3
set rs_l         0.74
set cph_side     11.53
set cs_side      6.37
set ct_side      3.18
set rmid1_l      1.33    ;# res_xhigh_po_0p35 from here on
set rmid2_l      2.38
set rg12_l       1.52
set rg34_l       2.44
set rpw12_l      1.43
set rpw34_l      2.23
set rdnw12_l     3.93
set rdnw34_l     5.51
set rwb_w        10.0    ;# res_generic_m4, the drawn in strap
set rwb_l        6.05
set rws_w        10.0    ;# res_generic_m4, the drawn vss strap
set rws_l        12.57

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The arm and bridge resistors and CS sit in the gap between M1 and M2, so
# in and out reach them over the islands on metal 5 and not over substrate.
# RB lies above CS. RA1 and RA2 are turned below it with their tee heads
# facing, and RS lies across under both.
set cap_space 1.1        ;# CS outline to the resistor heads (capm.11)

lassign [island::size $finger_w $series_nf $series_rows] series_w series_h
lassign [island::size $finger_w $shunt_nf $shunt_rows] shunt_w shunt_h
lassign [island::segments_size $ra_nx $ra_l] ra_w ra_h
lassign [island::segments_size $rb_nx $rb_l] rb_w rb_h
lassign [island::segments_size $rs_nx $rs_l] rs_w rs_h
set gap      [expr {max($clear, $cs_side + 1.86 + 2 * $space, $rb_w + 2 * $space, \
                        2 * $ra_h + $res_gap + 2 * $space)}]
set x_m1     [expr {max($clear, $stub + $rwb_l - 0.05)}]
set x_m2     [expr {$x_m1 + $series_w + $gap}]
set width    [expr {$x_m2 + $series_w + $clear}]
set x_gap    [expr {$x_m1 + $series_w + $gap / 2.0}]
set x_m4     [expr {$width - $clear - $shunt_w}]
set x_m3     [expr {$x_m4 - $clear - $shunt_w}]
set x_sh     [expr {$x_m2 + $series_w + 0.6}]
set x_vdd    [expr {$x_sh + $spine_w + 0.5}]
set x_vss    [expr {$x_vdd + $spine_w + 0.5}]

set y_series [expr {-$series_h / 2.0}]
set cs_h     [expr {$cs_side + 0.4}]
set rb_bot   [expr {$cs_h / 2.0 + $cap_space}]
set ra_top   [expr {-$cs_h / 2.0 - $cap_space}]
set ra_bot   [expr {$ra_top - $ra_w}]
set rs_top   [expr {$ra_bot - $res_gap}]
set rs_bot   [expr {$rs_top - $rs_h}]
set cph_top  [expr {$y_series - 0.5}]
set cph_bot  [expr {$cph_top - $cph_side - 0.4}]
set y_shunt  [expr {min($rs_bot, $cph_bot, $y_series - $clear) - 0.5 - $shunt_h}]

lassign [island::levels $y_series $y_shunt [list $rpw12_l $rdnw12_l] [list $rg34_l $rdnw34_l] $rws_l] \
    bias_bot y_vss1 y_vdd1 y_se y_top bias_top y_sh y_vdd2 y_rail y_bottom

island::start $cell

# ---------------------------------------------------------------------------
# Series stack M1 M2 with CS
# ---------------------------------------------------------------------------
set m1 [island::draw $cell 1 $finger_w $series_nf $series_rows $x_m1 $y_series taps top]
set m2 [island::draw $cell 2 $finger_w $series_nf $series_rows $x_m2 $y_series taps top]
island::strap [dict get $m1 drain]
island::strap [dict get $m1 source]
island::strap [dict get $m2 drain]
island::strap [dict get $m2 source]

# CS bottom plate bridges the source of M1 and the drain of M2
set cs [island::mim CS $cs_side [expr {$x_gap - ($cs_side + 1.86) / 2.0}] [expr {-$cs_h / 2.0}]]
lassign $cs cs_x1 cs_y1 cs_x2 cs_y2
lassign [dict get $m1 source] sx1 sy1 sx2 sy2
lassign [dict get $m2 drain] dx1 dy1 dx2 dy2
island::rect m3 $sx1 $cs_y1 $dx2 $cs_y2
island::rect m2 $sx1 [expr {$cs_y1 + 0.2}] $dx2 [expr {$cs_y2 - 0.2}]
foreach x [list $sx1 [expr {$dx2 - 1.4}]] {
    island::rect via2 [expr {$x + 0.2}] [expr {$cs_y1 + 0.4}] [expr {$x + 1.2}] [expr {$cs_y2 - 0.4}]
}
island::net s metal3 [expr {$sx1 + 0.7}] 0

# In port, RWB and the out line
lassign [dict get $m2 source] ox1 oy1 ox2 oy2
set rwb_length [island::rf_line [dict get $m1 drain] [dict get $m2 source] $rwb_w $width]

# ---------------------------------------------------------------------------
# Bridge and arms in the gap
# ---------------------------------------------------------------------------
set rb  [island::segments RB  $rb_nx $rb_l [expr {$x_gap - $rb_w / 2.0}] $rb_bot]
set ra1 [island::segments RA1 $ra_nx $ra_l [expr {$x_gap - $res_gap / 2.0 - $ra_h}] $ra_bot turned]
set ra2 [island::segments RA2 $ra_nx $ra_l [expr {$x_gap + $res_gap / 2.0}] $ra_bot turned]
set rs  [island::segments RS  $rs_nx $rs_l [expr {$x_gap - $rs_w / 2.0}] $rs_bot]

# In: metal 5 from the stub over RWB and M1 to the in heads of RA1, and
# metal 4 from there over the top plate of CS to the in heads of RB. RB's
# body is too short for metal 5 on both rows of heads, so its in heads
# stop at metal 4. Every landing covers its whole head strap.
set rb_in  [island::landing [dict get $rb bottom]]
set ra1_in [island::landing [dict get $ra1 left]]
set rb_out [island::landing [dict get $rb top]]
island::stack {*}$rb_in 1 4
island::stack {*}$ra1_in 1 5
set port_in [list 0 [expr {-$line_w / 2.0}] $stub [expr {$line_w / 2.0}]]
island::stack {*}$port_in 4 5

set in_x2  [expr {$cs_x1 + 2.2}]
set in_y1  [expr {[lindex $ra1_in 3] - 1.6}]
set in_y2  [expr {min([lindex $rb_in 3] - 0.32, [lindex $rb_out 1] - 1.6)}]
set riw_x1 [expr {$stub + 0.8}]
set riw_x2 [expr {$x_m1 + $series_w - 0.2}]
island::rect m5 0 $in_y1 $riw_x1 $in_y2
island::rect rm5 $riw_x1 $in_y1 $riw_x2 $in_y2
island::rect m5 $riw_x2 $in_y1 $in_x2 $in_y2
island::net in_heads metal5 [expr {$riw_x2 + 0.5}] 0
island::rect m4 [lindex $rb_in 0] $in_y1 $in_x2 [lindex $rb_in 3]
island::stack [lindex $rb_in 0] [expr {[lindex $ra1_in 3] + 0.4}] [expr {$cs_x1 - 0.1}] \
    [expr {[lindex $rb_in 1] - 0.4}] 4 5

# Out: metal 5 over M2 from its source to the out heads of RB and RA2. The
# plate stays off the drain strap of M2 but for two crossings, because
# out over s adds to the off capacitance of M2.
set ra2_out [island::landing [dict get $ra2 right]]
island::stack {*}$rb_out 1 5
island::stack {*}$ra2_out 1 5
set plate_x  [expr {$dx2 + 0.5}]
set port_out [list [expr {$ox1 - 0.1}] [expr {-$line_w / 2.0}] [expr {$ox2 + 0.1}] [expr {$line_w / 2.0}]]
island::stack {*}$port_out 4 5
set row_x1 [expr {$plate_x + 2.4}]
set row_x2 [expr {$ox1 - 0.4}]
set out_y2 [expr {-$y_series - 1.5}]
island::rect m5 $plate_x [expr {-$line_w / 2.0}] $row_x1 $out_y2
island::rect rm5 $row_x1 [expr {-$line_w / 2.0}] $row_x2 $out_y2
island::rect m5 $row_x2 [expr {-$line_w / 2.0}] [expr {$ox2 + 0.1}] $out_y2
island::net out_heads metal5 [expr {$plate_x + 1.0}] 0
island::rect m5 [lindex $rb_out 0] [lindex $rb_out 1] [expr {$plate_x + 2.0}] [lindex $rb_out 3]
island::rect m5 [lindex $ra2_out 0] [expr {[lindex $ra2_out 3] - 1.6}] $plate_x [expr {[lindex $ra2_out 3] + 1.4}]

# Tee: the facing heads of RA1 and RA2 and the top of RS, joined on metal 1
lassign [dict get $ra1 right] tx1 - - ty2
lassign [dict get $ra2 left] - - tx2 -
island::rect m1 $tx1 [lindex [dict get $rs top] 1] $tx2 $ty2
island::net t metal1 $x_gap [expr {$ra_bot + 1.0}]

# ---------------------------------------------------------------------------
# Shunt arm: CPH under M1, stack M3 M4 with CT
# ---------------------------------------------------------------------------
# CPH is mirrored so that its bottom-plate strap faces M3 and its top
# plate faces the tee. It keeps 1.34 um from the metal 3 of the in heads
# of RA1 and of the landing on top of RS (capm.11), so it reaches left of
# M1 when it is taller than the gap above that landing.
set rs_t [island::landing [dict get $rs top]]
lassign $rs_t rtx1 rty1 rtx2 rty2
set cph_x [expr {$x_m1 + $series_w - $cph_side - 2.16}]
if {$cph_bot < $rty2 + 1.5} {
    set cph_x [expr {min($cph_x, $rtx1 - 1.5 - $cph_side - 1.86)}]
}
set cph [island::mim CPH $cph_side $cph_x $cph_bot]
set cph [island::mirror CPH]
lassign $cph cph_x1 cph_y1 cph_x2 cph_y2
island::stack {*}$rs_t 1 4
island::rect m4 [expr {$cph_x2 - 2.0}] $rty1 [expr {$cph_x2 - 0.4}] [expr {$cph_y1 + 1.2}]
island::rect m4 [expr {min($rtx1, $cph_x2 - 2.0)}] $rty1 $rtx2 $rty2

set m3 [island::draw $cell 3 $finger_w $shunt_nf $shunt_rows $x_m3 $y_shunt gate bottom]
set m4 [island::draw $cell 4 $finger_w $shunt_nf $shunt_rows $x_m4 $y_shunt gate bottom]
lassign [dict get $m3 drain]  ax1 ay1 ax2 ay2
lassign [dict get $m3 source] mx1 my1 mx2 my2
lassign [dict get $m4 drain]  nx1 ny1 nx2 ny2
island::strap [dict get $m3 source]
island::strap [dict get $m4 drain]
island::strap [dict get $m4 source]

# CT on the bridge between M3 and M4
set y_mid [expr {($my1 + $my2) / 2.0}]
set ct [island::mim CT $ct_side [expr {($mx2 + $nx1) / 2.0 - ($ct_side + 1.86) / 2.0}] \
    [expr {$y_mid - ($ct_side + 0.4) / 2.0}]]
lassign $ct ct_x1 ct_y1 ct_x2 ct_y2
set lane_x1 [expr {$ct_x1 + 0.9}]
set lane_x2 [expr {$lane_x1 + 1.6}]
island::rect m3 $mx1 $my1 $nx2 $my2
island::rect m4 [expr {$ct_x2 - 0.48}] $ct_y1 [expr {$nx1 + 0.2}] $ct_y2
foreach {xa xb} [list $mx1 [expr {$lane_x1 - 0.4}] [expr {$lane_x2 + 0.4}] $nx2] {
    foreach {ya yb} [list $my1 [expr {$ct_y1 - 0.4}] [expr {$ct_y2 + 0.4}] $my2] {
        island::rect m4 $xa $ya $xb $yb
        island::rect via3 [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
    }
}
island::net m metal3 [expr {$mx2 - 0.5}] $y_mid

# Arm node: metal 5 over M3 joins the bottom of RS, the CPH strap, the
# top plate of CT and the drain of M3. The CT lane lands 0.8 um clear of
# the via4 under RS (via4.2).
set rs_a [island::landing [dict get $rs bottom]]
set band [lindex $rs_a 3]
island::stack {*}$rs_a 1 5
island::rect m3 $ax1 $ay1 [expr {$ax1 + 1.6}] $ay2
island::stack $ax1 $ay1 [expr {$ax1 + 1.6}] $ay2 3 5
island::rect m4 [expr {$cph_x1 + 0.02}] [expr {$band - 1.0}] [expr {$cph_x1 + 0.5}] [expr {$cph_y1 + 1.0}]
island::stack $cph_x1 [expr {$band - 1.6}] [expr {$cph_x1 + 1.6}] $band 4 5
island::rect m4 $lane_x1 [expr {$ct_y2 - 0.6}] $lane_x2 [expr {$band - 2.4}]
island::stack $lane_x1 [expr {$band - 4.0}] $lane_x2 [expr {$band - 2.4}] 4 5
island::rect m5 $ax1 [expr {$ay1 + 0.5}] [expr {$mx1 - 0.2}] $band
island::rect m5 [expr {min($ax1, $cph_x1)}] [expr {$ay2 - 2.0}] [expr {max($lane_x2, [lindex $rs_a 2])}] $band
island::net a metal5 [expr {$ax1 + 0.8}] [expr {($ay1 + $ay2) / 2.0}]

# ---------------------------------------------------------------------------
# Series bias above the stack
# ---------------------------------------------------------------------------
set gates {}
foreach index {1 2} sw [list $m1 $m2] {
    set columns [island::bias $index $sw above $bias_bot \
        [list $rg12_l $rdnw12_l $rpw12_l] [list $y_se $y_vdd1 $y_vss1]]
    lappend gates [lindex $columns 0]
}

# RMID1 from the drain strap of M2
island::mid_bias RMID1 $rmid1_l [expr {$dx1 + 0.6}] above $bias_bot $dy2 $y_vss1

lassign $gates g1_x g2_x
island::rect m2 [expr {$g1_x - 0.25}] [expr {$y_se - 0.4}] [expr {$g2_x + 0.25}] [expr {$y_se + 0.4}]
set se_x [expr {($g1_x + $g2_x) / 2.0}]
island::rect m2 [expr {$se_x - 0.5}] $y_se [expr {$se_x + 0.5}] $y_top
island::pin se metal2 [expr {$se_x - 0.5}] [expr {$y_top - 0.5}] [expr {$se_x + 0.5}] $y_top
foreach {y_line x_line} [list $y_vdd1 $x_vdd $y_vss1 $x_vss] {
    island::rect m2 [expr {$x_m1 + 1.0}] [expr {$y_line - 0.4}] [expr {$x_line + $spine_w}] [expr {$y_line + 0.4}]
    island::stack $x_line [expr {$y_line - 0.4}] [expr {$x_line + $spine_w}] [expr {$y_line + 0.4}] 2 3
}

# ---------------------------------------------------------------------------
# Shunt bias under the stack, vss straight to the rail
# ---------------------------------------------------------------------------
set gates {}
foreach index {3 4} sw [list $m3 $m4] {
    set columns [island::bias $index $sw below $bias_top \
        [list $rg34_l $rdnw34_l $rpw34_l] [list $y_sh $y_vdd2 [expr {$y_rail - 0.5}]]]
    lappend gates [lindex $columns 0]
}

# RMID2 from the bridge between M3 and M4
island::mid_bias RMID2 $rmid2_l [expr {$lane_x2 + 1.0}] below $bias_top $my1 [expr {$y_rail - 0.5}]

island::rect m2 [expr {[lindex $gates 0] - 0.25}] [expr {$y_sh - 0.4}] [expr {$x_sh + $spine_w}] [expr {$y_sh + 0.4}]
island::stack $x_sh [expr {$y_sh - 0.4}] [expr {$x_sh + $spine_w}] [expr {$y_sh + 0.4}] 2 3
island::rect m2 [expr {$x_m3 + 2.0}] [expr {$y_vdd2 - 0.4}] [expr {$x_vdd + $spine_w}] [expr {$y_vdd2 + 0.4}]
island::stack $x_vdd [expr {$y_vdd2 - 0.4}] [expr {$x_vdd + $spine_w}] [expr {$y_vdd2 + 0.4}] 2 3

# Source of M4 through RWS to the rail, over the spines and the bias
# resistors of M4. Its top edge runs along the bottom of the ring.
set rws_length [island::vss_strap [dict get $m4 source] right [expr {$x_vss + $spine_w + 0.5}] $rws_w $rws_l $y_rail $y_bottom]

# ---------------------------------------------------------------------------
# Spines, rail and ports
# ---------------------------------------------------------------------------
island::frame $width [list $x_sh $x_vdd $x_vss] [list $y_sh $y_vdd2 $y_vss1] $y_top $y_bottom $y_rail

# ---------------------------------------------------------------------------
# Landings, metal resistors and DRC
# ---------------------------------------------------------------------------
island::report_landing RA1 in  full $ra1_in 5
island::report_landing RB  in  full $rb_in 4
island::report_landing RB  out full $rb_out 5
island::report_landing RA2 out full $ra2_out 5
island::report_landing RS  t   full $rs_t 4
island::report_landing RS  a   full $rs_a 5
island::report_port in  $port_in
island::report_port out $port_out

puts [format "RWB W=%.2f L=%.2f" $rwb_w $rwb_length]
puts [format "RWS W=%.2f L=%.2f" $rws_w $rws_length]
puts [format "RWI W=%.3f L=%.3f" [expr {$in_y2 - $in_y1}] [expr {$riw_x2 - $riw_x1}]]
puts [format "RWO W=%.3f L=%.3f" [expr {$out_y2 + $line_w / 2.0}] [expr {$row_x2 - $row_x1}]]
island::drc_report
island::finish $cell
quit -noprompt
