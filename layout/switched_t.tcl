# ---------------------------------------------------------------------------
# switched_t.tcl
# Layout of a switched T cell from its size table
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] island.tcl]

namespace eval switched_t {}

# Kit generator instance turned by angle and centred on (x, y)
proc switched_t::put {name device angle x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
    }
    lassign [box values] x1 y1 x2 y2
    move [format %.3f [expr {$x - ($x1 + $x2) / 2.0}]]um [format %.3f [expr {$y - ($y1 + $y2) / 2.0}]]um
    select clear
}

# Square landing of metals lo..hi centred on (x, y)
proc switched_t::land {x y lo hi} {
    island::stack [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $lo $hi
}

# Upright res_xhigh_po_0p35 on column x with its lower edge at y;
# returns the centres of its lower and upper pads
proc switched_t::xhigh {name length x y} {
    set top [expr {$y + $length + 4.16}]
    island::xhigh $name $length $x $top
    return [list [expr {$y + 1.0}] [expr {$top - 1.0}]]
}

# Metal-1 wire 0.3 um wide from (x1, y1) across to x2, then up or down to y2
proc switched_t::wire {x1 y1 x2 y2} {
    island::rect m1 [expr {min($x1, $x2) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y1 + 0.15}]
    island::rect m1 [expr {$x2 - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x2 + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Same on metal 2, landed on metal 1 at both ends
proc switched_t::wire2 {x1 y1 x2 y2} {
    land $x1 $y1 1 2
    land $x2 $y2 1 2
    island::rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y1 - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y1 + 0.2}]
    island::rect m2 [expr {$x2 - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x2 + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Metal-2 trunk at x carried under the RF line between y1 and y2 in local
# interconnect, whose fringe to metal 4 is about half that of metal 2
proc switched_t::under {x y1 y2} {
    foreach y [list $y1 $y2] {
        land $x $y 1 2
        island::rect li   [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        island::rect mcon [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
    }
    island::rect li [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

cellname rename (UNNAMED) $cell
load $cell
drc off
units microns

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The series switch M1 stands above the RF line, its drain collector over
# RWB and its source collector over the out lane. The T arms hang from the
# line under the middle of M1 as two straight metal-4 straps side by side,
# which meet in the T node at their lower ends. Cph and R2 hang from the T
# node, and the shunt stack M2 over M3 sits under them, with Ctop in the
# gap between the two islands. Bias resistors stand beside their islands:
# Rg1 above M1, the other gates and Rmid on the left, bodies and islands
# on the right.

set line      5.0      ;# half width of the RF line at the edges
set clear     5.5      ;# island outline to the cell's left and right edges
set well_gap  5.5      ;# island to island, dnwell.3
set pitch     2.51     ;# bias resistor columns
set arm_gap   0.5      ;# between the two arm straps
set tee_high  2.0      ;# T node under the arms

lassign [island::size $finger $m1_nf $m1_rows] wide1 high1
lassign [island::size $finger $m2_nf $m2_rows] wide2 high2
lassign [island::size $finger $m3_nf $m3_rows] wide3 high3

# M1 rises until RWB has its length between the line and the drain
# collector, which starts 2.95 um above the island's lower edge
set x1    $clear
set width [expr {$x1 + $wide1 + $clear}]
set y1    [expr {$line + $rwb_l - 2.95}]
if {$y1 < $line + 0.5} {
    error "rwb_l under 3.45 um puts M1 on the line"
}

# Arm straps on both sides of the cell's centre line, from the lower edge
# of the line down to the T node
set t_x     [expr {$width / 2.0}]
set arm_a   [list [expr {$t_x - $arm_gap / 2.0 - $r1_w}] [expr {$t_x - $arm_gap / 2.0}]]
set arm_b   [list [expr {$t_x + $arm_gap / 2.0}] [expr {$t_x + $arm_gap / 2.0 + $r1_w}]]
set arm_bot [expr {-$line - $r1_l}]
set tee_bot [expr {$arm_bot - $tee_high}]

# Cph under the T node, R2 under Cph, then M2 and M3 right-aligned. Cph
# grows downwards (cph_l) once it is as wide as the gap beside the drop.
set cph_wide [expr {$cph_w + 1.86}]
set cph_tall [expr {$cph_l + 0.4}]
set cph_top  [expr {$tee_bot - 1.4}]
set cph_y    [expr {$cph_top - $cph_tall / 2.0}]
set drop     [list [expr {[lindex $arm_a 1] - 2.0}] [lindex $arm_a 1]]    ;# Cph clear of M2's arm lane
set cph_x    [expr {[lindex $drop 1] + 1.15 + $cph_wide / 2.0}]     ;# capm.11 to the drop's stack

set r2_len   [expr {$r2_l + 4.16}]
set r2_half  [expr {$r2_w / 2.0 - 0.02}]
set r2_y     [expr {$cph_top - $cph_tall - 1.4 - $r2_w / 2.0}]

set x2 [expr {$width - $clear - $wide2}]
set x3 $x2
set y2 [expr {$r2_y - $r2_w / 2.0 - 0.85 - $high2}]
set y3 [expr {$y2 - $well_gap - $high3}]

# RWS runs straight down from M3's source collector to the rail
set rail_top [expr {$y3 + 2.95 - $rws_l}]
set rail_bot [expr {$rail_top - 4.0}]
if {$rail_top > $y3 - 1.0} {
    error "rws_l under 3.95 um puts the rail on M3"
}

# Bias columns and trunks, everything but the line and the rail 0.5 um
# off the abutting edges
set sh_x   0.8
set vdd_x  [expr {$width - 0.8}]
set vss_x  [expr {$vdd_x - 0.64}]
set col_l1 2.3
set col_l2 [expr {$col_l1 + $pitch}]
set col_r2 [expr {$vss_x - 0.65}]
set col_r1 [expr {$col_r2 - $pitch}]
if {$col_r1 < max($x1 + $wide1, $x2 + $wide2, $x3 + $wide3) + 0.85} {
    error "no room for the bias columns on the right"
}

# ---------------------------------------------------------------------------
# T arms R1a and R1b
# ---------------------------------------------------------------------------

# The straps stay straight, because every bend would leave the extracted
# length in doubt by 2 w, more than LVS allows. Side by side, with the
# current going down one and up the other, they close only a narrow slot.
# They are drawn in the line's own metal 4, so that no via lies in series
# with an arm. A via stack under the line put 0.07 to 0.35 ohm in each
# arm that no netlist carried.
island::rect rmetal4 [lindex $arm_a 0] $arm_bot [lindex $arm_a 1] -$line
island::rect rmetal4 [lindex $arm_b 0] $arm_bot [lindex $arm_b 1] -$line

# T node across the lower ends in metal 4, down to metal 1 over the drop.
# These cuts are in series with R2 and Cph only.
island::rect metal4 [lindex $drop 0] $tee_bot [lindex $arm_b 1] $arm_bot
island::stack [lindex $drop 0] $tee_bot [lindex $drop 1] $arm_bot 1 4
island::net tee metal4 $t_x [expr {($tee_bot + $arm_bot) / 2.0}]

# ---------------------------------------------------------------------------
# Series switch M1, RWB and the RF line
# ---------------------------------------------------------------------------

set m1 [island::draw $cell 1 $finger $m1_nf $m1_rows $x1 $y1]
lassign [dict get $m1 drain]  dx1 dy1 dx2 dy2
lassign [dict get $m1 source] sx1 sy1 sx2 sy2
island::strap [dict get $m1 drain]
island::strap [dict get $m1 source]

# In line to the top of R1a, and RWB from its upper edge to the drain
# collector
set rwb_x2 $dx2
set rwb_x1 [expr {$rwb_x2 - $rwb_w}]
island::rect metal4 0 -$line [lindex $arm_a 1] $line
island::rect rmetal4 $rwb_x1 $line $rwb_x2 $dy1
island::rect metal4 $rwb_x1 $dy1 $rwb_x2 [expr {$dy1 + 1.0}]
island::net in_strap metal4 $dx1 [expr {$dy1 + 0.5}]
set rwb_drawn [expr {$dy1 - $line}]

# Out line from the top of R1b, and the out lane down to it from the
# source collector
set lane_x1 [expr {$sx2 - $rwb_w}]
island::rect metal4 $lane_x1 [expr {$line - 1.0}] $sx2 [expr {$sy1 + 1.0}]
island::rect metal4 [lindex $arm_b 0] -$line $width $line

# ---------------------------------------------------------------------------
# Bias of M1
# ---------------------------------------------------------------------------

lassign [dict get $m1 gate] gx1 gy1 gx2 gy2
lassign [dict get $m1 tap]  tx1 ty1 tx2 ty2
lassign [dict get $m1 ring] nx1 ny1 nx2 ny2
set tap_y  [expr {($ty1 + $ty2) / 2.0}]
set ring_y [expr {($ny1 + $ny2) / 2.0}]

# Rb1 from the p-well tap up, to the vss trunk
lassign [switched_t::xhigh Rb1 $rb1_l $col_r1 [expr {$tap_y - 1.0}]] lo rb1_hi
island::rect m1 $tx2 $ty1 [expr {$col_r1 + 0.125}] $ty2
switched_t::wire2 $col_r1 $rb1_hi $vss_x $rb1_hi

# Rdnw1 from the ring up, to the vdd trunk
lassign [switched_t::xhigh Rdnw1 $rdnw1_l $col_r2 [expr {$ring_y - 1.0}]] lo rdnw1_hi
switched_t::wire2 [expr {$nx2 - 0.3}] $ring_y $col_r2 $lo
switched_t::wire $col_r2 $rdnw1_hi $vdd_x $rdnw1_hi
switched_t::land $vdd_x $rdnw1_hi 1 2

# Rg1 above the gate bar, se out through the top
set g1_x [expr {($gx1 + $gx2) / 2.0}]
lassign [switched_t::xhigh Rg1 $rg1_l $g1_x [expr {$gy2 + 0.6}]] lo hi
island::rect m1 $gx1 [expr {$gy2 - 0.5}] $gx2 $lo
switched_t::land $g1_x $hi 1 2
set top [expr {max($hi, $rb1_hi, $rdnw1_hi) + 2.0}]
island::rect m2 [expr {$g1_x - 0.3}] $hi [expr {$g1_x + 0.3}] $top
island::pin se metal2 [expr {$g1_x - 0.3}] [expr {$top - 0.5}] [expr {$g1_x + 0.3}] $top

# ---------------------------------------------------------------------------
# Shunt arm: Cph and R2 from the T node
# ---------------------------------------------------------------------------

switched_t::put Cph sky130_fd_pr__cap_mim_m3_1 0 $cph_x $cph_y w $cph_w l $cph_l
set cph_x1 [expr {$cph_x - $cph_wide / 2.0}]
set cph_x2 [expr {$cph_x + $cph_wide / 2.0}]

set r2_x1 [expr {max(0.6, min([lindex $drop 0] - 0.06, $vss_x - 0.6 - $r2_len))}]
set r2_x  [expr {$r2_x1 + $r2_len / 2.0}]
switched_t::put R2 sky130_fd_pr__res_high_po_5p73 90 $r2_x $r2_y w $r2_w l $r2_l nx 1 guard 0
set r2_tee [list [expr {$r2_x1 + 0.06}] [expr {$r2_x1 + 2.105}]]
set r2_arm [list [expr {$r2_x1 + $r2_len - 2.105}] [expr {$r2_x1 + $r2_len - 0.06}]]

# R2 ends short of the trunks, and the middle of its arm head is stacked
# clear of them
set r2_via [list [lindex $r2_arm 0] [expr {min([lindex $r2_arm 1], $vss_x - 0.6)}]]
island::stack [lindex $r2_via 0] [expr {$r2_y - 1.0}] [lindex $r2_via 1] [expr {$r2_y + 1.0}] 1 4

# T node down to the upper part of R2's T head on metal 1, and up to
# metal 4 beside Cph only for its top plate
set r2_reach [expr {$r2_y + $r2_half - 1.0}]
island::rect m1 [lindex $drop 0] $r2_reach [lindex $drop 1] $tee_bot
island::rect m1 [expr {min([lindex $r2_tee 0], [lindex $drop 0])}] $r2_reach \
    [expr {max([lindex $r2_tee 1], [lindex $drop 1])}] [expr {$r2_y + $r2_half}]
island::stack [lindex $drop 0] [expr {$cph_y - 0.7}] [lindex $drop 1] [expr {$cph_y + 0.7}] 1 4
island::rect metal4 [lindex $drop 1] [expr {$cph_y - 0.5}] [expr {$cph_x1 + 0.6}] [expr {$cph_y + 0.5}]

# ---------------------------------------------------------------------------
# Shunt stack M2 over M3
# ---------------------------------------------------------------------------
# The island's drain collector is its left one. A switch is symmetric, so
# the stack node takes both left collectors and arm and vss_strap the right.

set m2 [island::draw $cell 2 $finger $m2_nf $m2_rows $x2 $y2]
set m3 [island::draw $cell 3 $finger $m3_nf $m3_rows $x3 $y3]
lassign [dict get $m2 drain]  ax1 ay1 ax2 ay2
lassign [dict get $m2 source] bx1 by1 bx2 by2
lassign [dict get $m3 drain]  cx1 cy1 cx2 cy2
lassign [dict get $m3 source] ex1 ey1 ex2 ey2
island::strap [dict get $m2 source]

# Arm: Cph's bottom-plate contact and R2's arm pad, down to M2's right collector
set arm_y [expr {$cph_y - $cph_tall / 2.0 + 0.6}]
island::rect metal4 [expr {$cph_x2 - 0.5}] [expr {$arm_y - 0.5}] $bx2 [expr {$arm_y + 0.5}]
island::rect metal4 [expr {min($bx1, [lindex $r2_via 0])}] [expr {$r2_y - 0.5}] \
    [expr {max($bx2, [lindex $r2_via 1])}] [expr {$r2_y + 0.5}]
island::rect metal4 $bx1 $by2 $bx2 [expr {$arm_y + 0.5}]
island::net arm metal4 [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}]

# Stack lane: both left collectors and the gap between them, in metal 3 and
# 4, kept 1.4 um off Ctop
set gap_y     [expr {$y2 - $well_gap / 2.0}]
set ctop_wide [expr {$ctop_w + 1.86}]
set ctop_x    [expr {$bx1 + 0.995 - $ctop_wide / 2.0}]
set lane_x2   [expr {min($ax1 + 4.0, $ctop_x - $ctop_wide / 2.0 - 1.4)}]
island::stack $ax1 $cy2 $ax2 $ay1 3 4
island::stack $ax1 [expr {$y3 + $high3 - 1.5}] $lane_x2 [expr {$y2 + 1.5}] 3 4
island::stack $ax1 $ay1 $ax2 $ay2 3 4
island::stack $cx1 $cy1 $cx2 $cy2 3 4
island::net stack metal4 [expr {($ax1 + $ax2) / 2.0}] [expr {($y2 + $y3 + $high3) / 2.0}]

# Ctop in the gap under M2's arm collector, turned so that its bottom-plate
# contact faces the stack lane
switched_t::put Ctop sky130_fd_pr__cap_mim_m3_1 180 $ctop_x $gap_y w $ctop_w l $ctop_w
island::rect metal4 $bx1 $gap_y [expr {$bx1 + 1.0}] $by1
island::rect metal3 $lane_x2 [expr {$gap_y - 0.5}] [expr {$ctop_x - $ctop_wide / 2.0 + 0.5}] [expr {$gap_y + 0.5}]

# ---------------------------------------------------------------------------
# RWS and the vss rail
# ---------------------------------------------------------------------------

set rws_x1 [expr {$ex2 - $rws_w}]
island::strap [dict get $m3 source]
island::rect metal4 $rws_x1 $ey1 $ex2 [expr {$ey1 + 1.0}]
island::rect rmetal4 $rws_x1 $rail_top $ex2 $ey1
island::stack [expr {$rws_x1 - 3.0}] [expr {$rail_bot + 0.2}] [expr {$ex2 + 1.0}] $rail_top 2 4
island::net vss_strap metal4 [expr {($ex1 + $ex2) / 2.0}] [expr {($ey1 + $ey2) / 2.0}]
set rws_drawn [expr {$ey1 - $rail_top}]

island::rail $width $rail_bot $rail_top

# ---------------------------------------------------------------------------
# Bias of M2 and M3
# ---------------------------------------------------------------------------

foreach n {2 3} island [list $m2 $m3] y [list $y2 $y3] high [list $high2 $high3] {
    lassign [dict get $island gate] gx1 gy1 gx2 gy2
    lassign [dict get $island tap]  tx1 ty1 tx2 ty2
    lassign [dict get $island ring] nx1 ny1 nx2 ny2
    set tap_y  [expr {($ty1 + $ty2) / 2.0}]
    set ring_y [expr {($ny1 + $ny2) / 2.0}]
    set gate_y [expr {$gy2 + 0.3}]

    # Rg from the gate bar over to column l2, down to the sh trunk
    set rg_l [set rg${n}_l]
    lassign [switched_t::xhigh Rg$n $rg_l $col_l2 [expr {$y + $high - 0.2 - $rg_l - 4.16}]] lo hi
    set rg${n}_lo $lo
    island::rect m1 $gx1 [expr {$gy2 - 0.5}] $gx2 [expr {$gate_y + 0.15}]
    switched_t::wire [expr {($gx1 + $gx2) / 2.0}] $gate_y $col_l2 $hi
    switched_t::wire2 $col_l2 $lo $sh_x $lo

    # Rb from the p-well tap on column r1 to vss
    set rb_l [set rb${n}_l]
    island::rect m1 $tx2 $ty1 [expr {$col_r1 + 0.125}] $ty2
    if {$n == 2} {
        lassign [switched_t::xhigh Rb$n $rb_l $col_r1 [expr {$tap_y + 1.0 - $rb_l - 4.16}]] rb2_lo hi
    } else {
        lassign [switched_t::xhigh Rb$n $rb_l $col_r1 [expr {$tap_y - 1.0}]] lo rb3_hi
    }

    # Rdnw from the ring up column r2 to the vdd trunk
    set rd_l [set rdnw${n}_l]
    lassign [switched_t::xhigh Rdnw$n $rd_l $col_r2 [expr {$ring_y - 1.0}]] lo hi
    switched_t::wire2 [expr {$nx2 - 0.3}] $ring_y $col_r2 $lo
    switched_t::wire $col_r2 $hi $vdd_x $hi
    switched_t::land $vdd_x $hi 1 2
    set rdnw${n}_hi $hi
}

# Rb2 and Rb3 meet between them and go over to the vss trunk
island::rect m1 [expr {$col_r1 - 0.125}] $rb3_hi [expr {$col_r1 + 0.125}] $rb2_lo
switched_t::wire2 $col_r1 [expr {($rb2_lo + $rb3_hi) / 2.0}] $vss_x [expr {($rb2_lo + $rb3_hi) / 2.0}]

# Rmid from the stack lane to the rail, on column l1
lassign [switched_t::xhigh Rmid $rmid_l $col_l1 [expr {$gap_y + 1.0 - $rmid_l - 4.16}]] lo hi
switched_t::wire2 [expr {$ax1 + 0.4}] $hi $col_l1 $hi
island::stack [expr {$ax1 + 0.1}] [expr {$hi - 0.3}] [expr {$ax1 + 0.7}] [expr {$hi + 0.3}] 2 3
island::rect m1 [expr {$col_l1 - 0.125}] $rail_bot [expr {$col_l1 + 0.125}] $lo

# ---------------------------------------------------------------------------
# Trunks and ports
# ---------------------------------------------------------------------------

# The vdd crossing is staggered from the vss one beside it
foreach x [list $sh_x $vdd_x $vss_x] y1 [list [expr {$rg3_lo - 0.3}] [expr {min($rdnw2_hi, $rdnw3_hi) - 0.3}] $rail_bot] \
        y2 [list $top $top [expr {$rb1_hi + 0.2}]] cross [list [expr {$line + 0.8}] [expr {$line + 1.7}] [expr {$line + 0.8}]] {
    island::rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] -$cross
    island::rect m2 [expr {$x - 0.2}] $cross [expr {$x + 0.2}] $y2
    switched_t::under $x -$cross $cross
}

island::pin in  metal4 0 -$line 0.5 $line
island::pin out metal4 [expr {$width - 0.5}] -$line $width $line
island::pin sh  metal2 [expr {$sh_x - 0.2}] [expr {$top - 0.5}] [expr {$sh_x + 0.2}] $top
island::pin vdd metal2 [expr {$vdd_x - 0.2}] [expr {$top - 0.5}] [expr {$vdd_x + 0.2}] $top

foreach name {R1a R1b} {
    puts [format "%s %s w=%.3f l=%.3f" $cell $name $r1_w [expr {-$line - $arm_bot}]]
}
puts [format "%s RWB w=%.3f l=%.3f" $cell $rwb_w $rwb_drawn]
puts [format "%s RWS w=%.3f l=%.3f" $cell $rws_w $rws_drawn]

# DRC left on, so an undersized via shows in the log
drc on
island::drc_report
island::finish $cell
quit -noprompt
