# ---------------------------------------------------------------------------
# cell_3db.tcl
# Layout of the 3 dB bridged-T cell
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] island.tcl]
namespace upvar island line_w line_w clear clear stub stub spine_w spine_w space space \
    res_gap res_gap
set cell cell_3db

# ---------------------------------------------------------------------------
# Device sizes, as in xschem/cell_3db.sch
# ---------------------------------------------------------------------------
set finger_w     5.0     ;# um, every switch finger
set m1_nf        48      ;# 240 um
set m1_rows      2
set m2_nf        42      ;# 210 um, wider than M3 to split the off stack evenly
set m2_rows      2
set m3_nf        27      ;# 135 um
set m3_rows      2
set ra_nx        3       ;# RA1 RA2 RB RS, res_high_po_5p73 segments
set ra_l         1.32
set rb_nx        5
set rb_l         0.82
set rs_nx        2
set rs_l         2.26
set cph_side     8.59
set rmid_l       2.39    ;# res_xhigh_po_0p35 from here on
set rg1_l        1.6
set rg2_l        1.82
set rg3_l        2.88
set rpw1_l       1.49
set rpw2_l       1.68
set rpw3_l       2.63
set rdnw1_l      4.05
set rdnw2_l      4.44
set rdnw3_l      6.35
set rwb_w        10.0    ;# res_generic_m4, the drawn in strap
set rwb_l        6.05
set rws_w        10.0    ;# res_generic_m4, the drawn vss strap
set rws_l        13.41

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The arm and bridge resistors are turned and stand in columns right of M1,
# under the out line: RA2, RA1 and RB, with out, the tee, in and out again
# on their heads from left to right. The out heads rise straight into the
# line, and the in heads rise beside it to metal 5, which runs back over M1
# to the in port. RS lies across under the arms, with CPH left of it.
lassign [island::size $finger_w $m1_nf $m1_rows] m1_w m1_h
lassign [island::size $finger_w $m2_nf $m2_rows] m2_w m2_h
lassign [island::size $finger_w $m3_nf $m3_rows] m3_w m3_h
lassign [island::segments_size $ra_nx $ra_l] ra_w ra_h
lassign [island::segments_size $rb_nx $rb_l] rb_w rb_h
lassign [island::segments_size $rs_nx $rs_l] rs_w rs_h
set x_sh     1.0
set x_vdd    [expr {$x_sh + $spine_w + 0.5}]
set x_vss    [expr {$x_vdd + $spine_w + 0.5}]
set x_m1     [expr {max($clear, $stub + $rwb_l - 0.05)}]
set x_ra2    [expr {$x_m1 + $m1_w + $space}]
set x_ra1    [expr {$x_ra2 + $ra_h + $res_gap}]
set x_rb     [expr {$x_ra1 + $ra_h + $res_gap}]
set x_rs     [expr {$x_rb - $res_gap - $rs_w}]
set width    [expr {max($x_rb + $rb_h + 1.0, 3 * $clear + $m2_w + $m3_w)}]
set x_m2     [expr {$width - $clear - $m2_w}]
set x_m3     [expr {$x_m2 - $clear - $m3_w}]

set y_m1     [expr {-$m1_h / 2.0}]
set ra_bot   [expr {-$ra_w / 2.0}]
set rs_top   [expr {$ra_bot - $res_gap}]
set rs_bot   [expr {$rs_top - $rs_h}]
set rb_bot   [expr {$rs_bot + 2.5}]    ;# clear of the arm node under it
set cph_top  [expr {min($rs_top, $y_m1 - 0.5)}]
set cph_bot  [expr {$cph_top - $cph_side - 0.4}]
set y_shunt  [expr {min($rs_bot, $cph_bot, $y_m1 - $clear) - 0.5 - $m2_h}]

lassign [island::levels $y_m1 $y_shunt [list $rpw1_l $rdnw1_l] \
             [list [expr {max($rg2_l, $rg3_l)}] [expr {max($rdnw2_l, $rdnw3_l)}]] $rws_l] \
    bias_bot y_vss1 y_vdd1 y_se y_top bias_top y_sh y_vdd2 y_rail y_bottom

island::start $cell

# ---------------------------------------------------------------------------
# Series switch M1 and the RF line
# ---------------------------------------------------------------------------
set m1 [island::draw $cell 1 $finger_w $m1_nf $m1_rows $x_m1 $y_m1 taps top]
island::strap [dict get $m1 drain]
island::strap [dict get $m1 source]

lassign [dict get $m1 source] ox1 oy1 ox2 oy2
set rwb_length [island::rf_line [dict get $m1 drain] [dict get $m1 source] $rwb_w $width]

# ---------------------------------------------------------------------------
# Bridge and arms under the out line
# ---------------------------------------------------------------------------
set ra2 [island::segments RA2 $ra_nx $ra_l $x_ra2 $ra_bot turned]
set ra1 [island::segments RA1 $ra_nx $ra_l $x_ra1 $ra_bot turned]
set rb  [island::segments RB  $rb_nx $rb_l $x_rb  $rb_bot turned]
set rs  [island::segments RS  $rs_nx $rs_l $x_rs  $rs_bot]

# Out heads: whole straps to metal 4, into the line. Under RA2 the metal 4
# stops short of the link from CPH to the tee, which passes below it.
set ra2_out [island::landing [dict get $ra2 left]]
set rb_out  [island::landing [dict get $rb right]]
set link_y2 [expr {$cph_top + 1.7}]
lassign $ra2_out x1 y1 x2 y2
island::stack $x1 $y1 $x2 $y2 1 3
island::stack $x1 [expr {$link_y2 + 0.4}] $x2 $y2 3 4
island::stack {*}$rb_out 1 4

# In heads: the facing straps of RA1 and RB, whole to metal 3 and metal 5.
# Metal 4 and its cuts stay 0.4 um off the out line above and below it
# (met4.5b).
set ra1_in [island::landing [dict get $ra1 right]]
set rb_in  [island::landing [dict get $rb left]]
set off_line [expr {$line_w / 2.0 + 0.4}]
foreach box [list $ra1_in $rb_in] {
    lassign $box x1 y1 x2 y2
    island::stack $x1 $y1 $x2 $y2 1 3
    island::stack $x1 $off_line $x2 $y2 3 5
    island::stack $x1 $y1 $x2 [expr {-$off_line}] 3 5
    island::rect m5 $x1 $y1 $x2 $y2
}
lassign [dict get $ra1 right] ix1 iy1 - iy2
lassign [dict get $rb left] - - ix2 -
island::rect m1 $ix1 $iy1 $ix2 $iy2
lassign $ra1_in jx1 jy1 - jy2
set in_x2 [lindex $rb_in 2]
foreach layer {m2 m3 m5} {
    island::rect $layer $jx1 $jy1 $in_x2 $jy2
}
island::rect m4 $jx1 $off_line $in_x2 $jy2
island::rect m4 $jx1 $jy1 $in_x2 [expr {-$off_line}]

# In route: metal 5 from the stub over RWB and M1 to the in heads, its
# middle drawn as RWI
set port_in [list 0 [expr {-$line_w / 2.0}] $stub [expr {$line_w / 2.0}]]
island::stack {*}$port_in 4 5
set route_y1 [expr {$line_w / 2.0 + 0.5}]
set route_y2 14.0
set riw_x1 [expr {$x_m1 + 0.6}]
set riw_x2 [expr {$jx1 - 1.0}]
island::rect m5 0 [expr {-$line_w / 2.0}] $x_m1 $route_y2
island::rect m5 0 $route_y1 $riw_x1 $route_y2
island::rect rm5 $riw_x1 $route_y1 $riw_x2 $route_y2
island::rect m5 $riw_x2 $route_y1 $in_x2 $route_y2
island::net in_heads metal5 [expr {$riw_x2 + 0.5}] [expr {($route_y1 + $route_y2) / 2.0}]

# Tee: the facing heads of RA2 and RA1 and the top of RS, joined on metal 1
lassign [dict get $ra2 right] tx1 - - ty2
lassign [dict get $ra1 left] - - tx2 -
island::rect m1 $tx1 [lindex [dict get $rs top] 1] $tx2 $ty2
island::net t metal1 [expr {($tx1 + $tx2) / 2.0}] [expr {$ra_bot + 1.0}]
set rs_t [island::landing [dict get $rs top]]
island::stack {*}$rs_t 1 4

# ---------------------------------------------------------------------------
# Shunt arm: CPH beside RS, stack M2 M3
# ---------------------------------------------------------------------------
# The top plate reaches the tee over the bottom-plate strap of CPH
set cph [island::mim CPH $cph_side [expr {$x_rs - $space - $cph_side - 1.86}] $cph_bot]
lassign $cph cph_x1 cph_y1 cph_x2 cph_y2
lassign $rs_t rtx1 rty1
set rtx2 [expr {$rtx1 + 1.6}]
set drop [expr {$cph_x1 + $cph_side - 2.0}]
island::rect m4 $drop [expr {$cph_y2 - 1.0}] [expr {$drop + 2.0}] [expr {$cph_y2 + 0.3}]
island::rect m4 $drop [expr {$cph_y2 + 0.3}] $rtx2 $link_y2
island::rect m4 $rtx1 $rty1 $rtx2 $link_y2

set m2 [island::draw $cell 2 $finger_w $m2_nf $m2_rows $x_m2 $y_shunt gate bottom]
set m3 [island::draw $cell 3 $finger_w $m3_nf $m3_rows $x_m3 $y_shunt gate bottom]
lassign [dict get $m2 source] ax1 ay1 ax2 ay2
lassign [dict get $m2 drain]  mx1 my1 mx2 my2
lassign [dict get $m3 source] nx1 ny1 nx2 ny2
foreach key {source drain} {
    island::strap [dict get $m2 $key]
    island::strap [dict get $m3 $key]
}

# Arm node: the bottom of RS, the CPH strap and the right collector of M2.
# The switch is symmetric, so its right collector serves as its drain.
set rs_a [island::landing [dict get $rs bottom]]
lassign $rs_a sx1 sy1 sx2 sy2
set y_island [expr {$y_shunt + $m2_h + 0.1}]
island::stack {*}$rs_a 1 4
set rwa_x1 [expr {$sx2 - 1.6}]
set rwa_y1 [expr {$ay2 + 0.2}]
set rwa_y2 [expr {$sy1 - 0.2}]
island::rect m4  $rwa_x1 [expr {$ay2 - 1.0}] $ax2 $rwa_y1
island::rect rm4 $rwa_x1 $rwa_y1 $ax2 $rwa_y2
island::rect m4  $rwa_x1 $rwa_y2 $ax2 $sy2
island::net a_heads metal4 [expr {($sx1 + $sx2) / 2.0}] [expr {($sy1 + $sy2) / 2.0}]
island::rect m4 [expr {$cph_x2 - 0.48}] $y_island [expr {$cph_x2 - 0.02}] [expr {$cph_y1 + 1.0}]
island::rect m4 [expr {$cph_x2 - 0.48}] $y_island [expr {$sx1 + 1.6}] [expr {$sy1 + 1.0}]
island::net a metal4 [expr {($ax1 + $ax2) / 2.0}] [expr {$ay2 - 1.5}]

# Mid node: metal 3 and 4 across the gap between M3 and M2
island::stack $nx1 $my1 $mx2 $my2 3 4
island::net m metal3 [expr {$nx2 + 0.5}] [expr {($my1 + $my2) / 2.0}]

# ---------------------------------------------------------------------------
# Series bias above M1
# ---------------------------------------------------------------------------
lassign [island::bias 1 $m1 above $bias_bot [list $rg1_l $rdnw1_l $rpw1_l] [list $y_se $y_vdd1 $y_vss1]] \
    g1_x ring_x tap_x
island::rect m2 [expr {$g1_x - 0.5}] [expr {$y_se - 0.4}] [expr {$g1_x + 0.5}] $y_top
island::pin se metal2 [expr {$g1_x - 0.5}] [expr {$y_top - 0.5}] [expr {$g1_x + 0.5}] $y_top

island::rect m2 $x_vss [expr {$y_vss1 - 0.4}] [expr {$tap_x + 0.25}] [expr {$y_vss1 + 0.4}]
island::stack $x_vss [expr {$y_vss1 - 0.4}] [expr {$x_vss + $spine_w}] [expr {$y_vss1 + 0.4}] 2 3
island::rect m2 $x_vdd [expr {$y_vdd1 - 0.4}] [expr {$ring_x + 0.25}] [expr {$y_vdd1 + 0.4}]
island::stack $x_vdd [expr {$y_vdd1 - 0.4}] [expr {$x_vdd + $spine_w}] [expr {$y_vdd1 + 0.4}] 2 3

# ---------------------------------------------------------------------------
# Shunt bias under the stack, vss straight to the rail
# ---------------------------------------------------------------------------
set gates {}
foreach index {2 3} sw [list $m2 $m3] \
        lengths [list [list $rg2_l $rdnw2_l $rpw2_l] [list $rg3_l $rdnw3_l $rpw3_l]] {
    set columns [island::bias $index $sw below $bias_top $lengths \
        [list $y_sh $y_vdd2 [expr {$y_rail - 0.5}]]]
    lappend gates [lindex $columns 0]
}

# RMID from the bridge between M3 and M2
island::mid_bias RMID $rmid_l [expr {($nx2 + $mx1) / 2.0}] below $bias_top $my1 [expr {$y_rail - 0.5}]

island::rect m2 $x_sh [expr {$y_sh - 0.4}] [expr {[lindex $gates 0] + 0.25}] [expr {$y_sh + 0.4}]
island::stack $x_sh [expr {$y_sh - 0.4}] [expr {$x_sh + $spine_w}] [expr {$y_sh + 0.4}] 2 3
island::rect m2 $x_vdd [expr {$y_vdd2 - 0.4}] [expr {$x_m2 + 4.0}] [expr {$y_vdd2 + 0.4}]
island::stack $x_vdd [expr {$y_vdd2 - 0.4}] [expr {$x_vdd + $spine_w}] [expr {$y_vdd2 + 0.4}] 2 3

# Left collector of M3 through RWS to the rail, over the spines and the
# bias resistors of M3. Its top edge runs along the bottom of the ring.
set rws_length [island::vss_strap [dict get $m3 drain] left [expr {$x_sh - 0.1}] $rws_w $rws_l $y_rail $y_bottom]

# ---------------------------------------------------------------------------
# Spines, rail and ports
# ---------------------------------------------------------------------------
island::frame $width [list $x_sh $x_vdd $x_vss] [list $y_sh $y_vdd2 $y_vss1] $y_top $y_bottom $y_rail

# ---------------------------------------------------------------------------
# Landings, metal resistors and DRC
# ---------------------------------------------------------------------------
island::report_landing RA1 in  full $ra1_in 5
island::report_landing RB  in  full $rb_in 5
island::report_landing RA2 out full $ra2_out 4
island::report_landing RB  out full $rb_out 4
island::report_landing RS  t   full $rs_t 4
island::report_landing RS  a   full $rs_a 4
island::report_port in $port_in

puts [format "RWB W=%.2f L=%.2f" $rwb_w $rwb_length]
puts [format "RWS W=%.2f L=%.2f" $rws_w $rws_length]
puts [format "RWI W=%.3f L=%.3f" [expr {$route_y2 - $route_y1}] [expr {$riw_x2 - $riw_x1}]]
puts [format "RWA W=%.3f L=%.3f" [expr {$ax2 - $rwa_x1}] [expr {$rwa_y2 - $rwa_y1}]]
island::drc_report
island::finish $cell
quit -noprompt
