# ---------------------------------------------------------------------------
# cell_3db.tcl
# Layout of the 3 dB bridged-T cell
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] island.tcl]
set cell cell_3db

# ---------------------------------------------------------------------------
# Device sizes, from build/r1/cell_3db.spice
# ---------------------------------------------------------------------------
set finger_w     5.0     ;# um, every switch finger
set m1_nf        48      ;# 240 um
set m1_rows      2
set m2_nf        42      ;# 210 um, wider than M3 to split the off stack evenly
set m2_rows      2
set m3_nf        27      ;# 135 um
set m3_rows      2
set step_w       4.0     ;# RA1 RA2 RB RS, res_generic_po
set ra_l         4.09
set rb_l         4.19    ;# two segments in parallel
set rs_l         8.34
set cph_side     6.59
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
# The bridge and arm resistors lie under the out line, right of M1. Their
# out ends rise straight into it, and their in ends rise through notches in
# it to metal 5, which runs back over M1 to the in port. Metal 5 there only
# couples across RB or M1.
set line_w   10.0        ;# metal-4 RF line at the edges
set clear     5.5        ;# island outline to the cell edge
set stub      2.4        ;# plain metal 4 of the in port, left of RWB
set spine_w   0.8
set space     0.35       ;# between kit devices
set pitch    [expr {$step_w + 0.5}]    ;# RB and RA differ in length (poly.9)
set notch     0.45       ;# wide metal-4 spacing (met4.5b)

lassign [island::size $finger_w $m1_nf $m1_rows] m1_w m1_h
lassign [island::size $finger_w $m2_nf $m2_rows] m2_w m2_h
lassign [island::size $finger_w $m3_nf $m3_rows] m3_w m3_h
set x_sh     1.0
set x_vdd    [expr {$x_sh + $spine_w + 0.5}]
set x_vss    [expr {$x_vdd + $spine_w + 0.5}]
set x_m1     [expr {max($clear, $stub + $rwb_l - 0.05)}]
set x_res    [expr {$x_m1 + $m1_w + $space + $step_w / 2.0}]
set width    [expr {max($x_res + 3 * $pitch + $step_w / 2.0 + 1.0, 3 * $clear + $m2_w + $m3_w)}]
set x_m2     [expr {$width - $clear - $m2_w}]
set x_m3     [expr {$x_m2 - $clear - $m3_w}]

set y_m1     [expr {-$m1_h / 2.0}]
set res_top  [expr {$line_w / 2.0 - 0.5}]
set ra_bot   [expr {$res_top - $ra_l - 4.3}]
set rs_top   [expr {$ra_bot - $space}]
set rs_bot   [expr {$rs_top - $rs_l - 4.3}]
set y_tee    [expr {-$line_w / 2.0 - $notch}]
set cph_top  [expr {min($y_tee - 2.8, $y_m1 - 0.5)}]
set cph_bot  [expr {$cph_top - $cph_side - 0.4}]
set y_shunt  [expr {min($rs_bot, $cph_bot, $y_m1 - $clear) - 0.5 - $m2_h}]

set bias_bot [expr {-$y_m1 + 0.5}]
set y_vss1   [expr {$bias_bot + $rpw1_l - 0.16 + 4.32 + 1.0}]
set y_vdd1   [expr {$bias_bot + $rdnw1_l - 0.16 + 4.32 + 1.0}]
set y_se     [expr {$y_vdd1 + 1.0}]
set y_top    [expr {$y_se + 0.9}]
set bias_top [expr {$y_shunt - 0.5}]
set y_sh     [expr {$bias_top - (max($rg2_l, $rg3_l) - 0.16 + 4.32) - 1.0}]
set y_vdd2   [expr {$bias_top - (max($rdnw2_l, $rdnw3_l) - 0.16 + 4.32) - 1.0}]
set y_rail   [expr {min($y_vdd2 - 1.0, $y_shunt - $rws_l)}]
set y_bottom [expr {$y_rail - 3.0}]

load $cell -silent
box 0 0 0 0

# ---------------------------------------------------------------------------
# Series switch M1 and the RF line
# ---------------------------------------------------------------------------
set m1 [island::draw $cell 1 $finger_w $m1_nf $m1_rows $x_m1 $y_m1 taps top]
island::strap [dict get $m1 drain]
island::strap [dict get $m1 source]

lassign [dict get $m1 drain] ix1 iy1 ix2 iy2
island::rect m4 0 [expr {-$line_w / 2.0}] $stub [expr {$line_w / 2.0}]
island::rect rm4 $stub [expr {-$rwb_w / 2.0}] $ix1 [expr {$rwb_w / 2.0}]
island::net in_strap metal4 [expr {$ix1 + 0.7}] 0
set rwb_length [expr {$ix1 - $stub}]

lassign [dict get $m1 source] ox1 oy1 ox2 oy2
island::rect m4 $ox1 [expr {-$line_w / 2.0}] $width [expr {$line_w / 2.0}]

# ---------------------------------------------------------------------------
# Bridge and arms under the out line
# ---------------------------------------------------------------------------
set rb1 [island::generic RB1 $step_w $rb_l $x_res $res_top]
set rb2 [island::generic RB2 $step_w $rb_l [expr {$x_res + $pitch}] $res_top]
set ra1 [island::generic RA1 $step_w $ra_l [expr {$x_res + 2 * $pitch}] $res_top]
set ra2 [island::generic RA2 $step_w $ra_l [expr {$x_res + 3 * $pitch}] $res_top]

# Out ends straight up into the line
foreach r [list $rb1 $rb2 $ra2] {
    island::head $r top 4
}

# In ends through notches in the line, up to metal 5
set heads [list [island::head $rb1 bottom 1 1.6 1.6] [island::head $rb2 bottom 1 1.6 1.6] \
               [island::head $ra1 top 1 1.6 1.6]]
foreach head $heads {
    lassign $head hx1 hy1 hx2 hy2
    set ya [expr {$hy1 < 0 ? -$line_w / 2.0 : $hy1 - $notch}]
    set yb [expr {$hy1 < 0 ? $hy2 + $notch : $line_w / 2.0}]
    box [island::fmt [expr {$hx1 - $notch}]]um [island::fmt $ya]um \
        [island::fmt [expr {$hx2 + $notch}]]um [island::fmt $yb]um
    erase m4
    island::stack {*}$head 1 5
}
island::stack 0.8 -2.0 2.4 2.0 4 5
island::rect m5 0.8 $y_m1 $ox2 [expr {$line_w / 2.0}]
island::rect m5 $ox2 [expr {[lindex $heads 0 1] - 0.1}] [lindex $heads 2 2] [expr {[lindex $heads 2 3] + 0.1}]

# Tee: bottoms of RA1 and RA2 and the top of RS, joined on metal 1
set rs [island::generic RS $step_w $rs_l [expr {$x_res + 2.5 * $pitch}] $rs_top]
island::rect m1 [expr {[lindex $ra1 0] + 0.1}] [expr {[lindex $ra1 1] + 0.1}] \
    [expr {[lindex $ra2 2] - 0.1}] [expr {[lindex $ra1 1] + 2.0}]
island::rect m1 [expr {[lindex $rs 0] + 0.1}] [expr {[lindex $rs 3] - 2.0}] \
    [expr {[lindex $rs 2] - 0.1}] [expr {[lindex $ra1 1] + 1.0}]
island::net t metal1 [expr {([lindex $ra1 2] + [lindex $ra2 0]) / 2.0}] [expr {[lindex $ra1 1] + 0.5}]
set x_rs [expr {([lindex $rs 0] + [lindex $rs 2]) / 2.0}]
island::stack [expr {$x_rs - 0.8}] [expr {$y_tee - 0.8}] [expr {$x_rs + 0.8}] $y_tee 1 4

# ---------------------------------------------------------------------------
# Shunt arm: CPH beside RS, stack M2 M3
# ---------------------------------------------------------------------------
set cph [island::mim CPH $cph_side [expr {[lindex $rs 0] - $space - $cph_side - 1.86}] $cph_bot]
lassign $cph cph_x1 cph_y1 cph_x2 cph_y2
set drop [expr {$cph_x1 + $cph_side - 2.0}]
island::rect m4 $drop [expr {$cph_y2 - 1.0}] [expr {$drop + 2.0}] [expr {$cph_y2 + 0.3}]
island::rect m4 $drop [expr {$cph_y2 + 0.3}] [expr {$x_rs + 0.8}] [expr {$cph_y2 + 1.7}]
island::rect m4 [expr {$x_rs - 0.8}] [expr {$cph_y2 + 0.3}] [expr {$x_rs + 0.8}] [expr {$y_tee - 0.8}]

set m2 [island::draw $cell 2 $finger_w $m2_nf $m2_rows $x_m2 $y_shunt gate bottom]
set m3 [island::draw $cell 3 $finger_w $m3_nf $m3_rows $x_m3 $y_shunt gate bottom]
lassign [dict get $m2 source] ax1 ay1 ax2 ay2
lassign [dict get $m2 drain]  mx1 my1 mx2 my2
lassign [dict get $m3 source] nx1 ny1 nx2 ny2
lassign [dict get $m3 drain]  vx1 vy1 vx2 vy2
foreach key {source drain} {
    island::strap [dict get $m2 $key]
    island::strap [dict get $m3 $key]
}

# Arm node: the bottom of RS, the CPH strap and the right collector of M2.
# The switch is symmetric, so its right collector serves as its drain.
lassign $rs sx1 sy1 sx2 sy2
set y_island [expr {$y_shunt + $m2_h + 0.1}]
island::stack [expr {$sx1 + 0.1}] [expr {$sy1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$sy1 + 1.1}] 1 4
island::stack $ax1 [expr {$ay2 - 1.0}] [expr {$sx2 - 0.1}] [expr {$sy1 + 1.1}] 3 4
island::rect m4 [expr {$cph_x2 - 0.48}] $y_island [expr {$cph_x2 - 0.02}] [expr {$cph_y1 + 1.0}]
island::rect m4 [expr {$cph_x2 - 0.48}] $y_island [expr {$ax1 + 0.5}] [expr {$sy1 + 1.1}]
island::net a metal4 [expr {($ax1 + $ax2) / 2.0}] [expr {$ay2 - 1.5}]

# Mid node: metal 3 and 4 across the gap between M3 and M2
island::stack $nx1 $my1 $mx2 $my2 3 4
island::net m metal3 [expr {$nx2 + 0.5}] [expr {($my1 + $my2) / 2.0}]

# ---------------------------------------------------------------------------
# Series bias above M1
# ---------------------------------------------------------------------------
lassign [dict get $m1 gate] gx1 gy1 gx2 gy2
set g1_x [expr {($gx1 + $gx2) / 2.0}]
set rg [island::xhigh RG1 $rg1_l $g1_x [expr {$bias_bot + $rg1_l - 0.16 + 4.32}]]
island::rect m1 $gx1 [expr {$gy2 - 0.5}] $gx2 [expr {[lindex $rg 1] + 1.0}]
island::net g1 metal1 $g1_x [expr {$gy2 - 0.2}]
island::pad_to $rg top $y_se
island::rect m2 [expr {$g1_x - 0.5}] [expr {$y_se - 0.4}] [expr {$g1_x + 0.5}] $y_top
island::pin se metal2 [expr {$g1_x - 0.5}] [expr {$y_top - 0.5}] [expr {$g1_x + 0.5}] $y_top

lassign [dict get $m1 ring] nrx1 nry1 nrx2 nry2
set xc [expr {$nrx1 + 1.2}]
set r [island::xhigh RDNW1 $rdnw1_l $xc [expr {$bias_bot + $rdnw1_l - 0.16 + 4.32}]]
island::rect m1 [expr {$xc - 0.2}] $nry1 [expr {$xc + 0.2}] [expr {[lindex $r 1] + 1.0}]
island::pad_to $r top $y_vdd1

lassign [dict get $m1 tap] tx1 ty1 tx2 ty2
set xc [expr {$tx2 - 0.5}]
set r [island::xhigh RPW1 $rpw1_l $xc [expr {$bias_bot + $rpw1_l - 0.16 + 4.32}]]
island::rect m1 [expr {$xc - 0.2}] $ty1 [expr {$xc + 0.2}] [expr {[lindex $r 1] + 1.0}]
island::pad_to $r top $y_vss1

island::rect m2 $x_vss [expr {$y_vss1 - 0.4}] [expr {$xc + 0.25}] [expr {$y_vss1 + 0.4}]
island::stack $x_vss [expr {$y_vss1 - 0.4}] [expr {$x_vss + $spine_w}] [expr {$y_vss1 + 0.4}] 2 3
island::rect m2 $x_vdd [expr {$y_vdd1 - 0.4}] [expr {$nrx1 + 1.45}] [expr {$y_vdd1 + 0.4}]
island::stack $x_vdd [expr {$y_vdd1 - 0.4}] [expr {$x_vdd + $spine_w}] [expr {$y_vdd1 + 0.4}] 2 3

# ---------------------------------------------------------------------------
# Shunt bias under the stack, vss straight to the rail
# ---------------------------------------------------------------------------
set gates {}
foreach index {2 3} sw [list $m2 $m3] rg_l [list $rg2_l $rg3_l] \
        rdnw_l [list $rdnw2_l $rdnw3_l] rpw_l [list $rpw2_l $rpw3_l] {
    lassign [dict get $sw gate] gx1 gy1 gx2 gy2
    set xc [expr {($gx1 + $gx2) / 2.0}]
    lappend gates $xc
    set rg [island::xhigh RG$index $rg_l $xc $bias_top]
    island::rect m1 $gx1 [expr {[lindex $rg 3] - 1.0}] $gx2 [expr {$gy1 + 0.5}]
    island::net g$index metal1 $xc [expr {$gy1 + 0.2}]
    island::pad_to $rg bottom $y_sh

    lassign [dict get $sw ring] rx1 ry1 rx2 ry2
    set xc [expr {$rx1 + 1.2}]
    set r [island::xhigh RDNW$index $rdnw_l $xc $bias_top]
    island::rect m1 [expr {$xc - 0.2}] [expr {[lindex $r 3] - 1.0}] [expr {$xc + 0.2}] $ry2
    island::pad_to $r bottom $y_vdd2

    lassign [dict get $sw tap] tx1 ty1 tx2 ty2
    set xc [expr {$tx2 - 0.5}]
    set r [island::xhigh RPW$index $rpw_l $xc $bias_top]
    island::rect m1 [expr {$xc - 0.2}] [expr {[lindex $r 3] - 1.0}] [expr {$xc + 0.2}] $ty2
    island::pad_to $r bottom [expr {$y_rail - 0.5}] 0
}

# RMID from the bridge between M3 and M2
set xc [expr {($nx2 + $mx1) / 2.0}]
set r [island::xhigh RMID $rmid_l $xc $bias_top]
island::rect m3 [expr {$xc - 0.3}] [expr {[lindex $r 3] - 1.3}] [expr {$xc + 0.3}] [expr {$my1 + 1.0}]
island::stack [expr {$xc - 0.3}] [expr {[lindex $r 3] - 1.3}] [expr {$xc + 0.3}] [expr {[lindex $r 3] - 0.5}] 1 3
island::pad_to $r bottom [expr {$y_rail - 0.5}] 0

island::rect m2 $x_sh [expr {$y_sh - 0.4}] [expr {[lindex $gates 0] + 0.25}] [expr {$y_sh + 0.4}]
island::stack $x_sh [expr {$y_sh - 0.4}] [expr {$x_sh + $spine_w}] [expr {$y_sh + 0.4}] 2 3
island::rect m2 $x_vdd [expr {$y_vdd2 - 0.4}] [expr {$x_m2 + 4.0}] [expr {$y_vdd2 + 0.4}]
island::stack $x_vdd [expr {$y_vdd2 - 0.4}] [expr {$x_vdd + $spine_w}] [expr {$y_vdd2 + 0.4}] 2 3

# Left collector of M3 through RWS to the rail, over the spines and the
# bias resistors of M3. Its top edge runs along the bottom of the ring.
set rws_x1 [expr {$x_sh - 0.1}]
set rws_x2 [expr {$rws_x1 + $rws_w}]
set rws_top [expr {$y_rail + $rws_l}]
island::stack $rws_x1 $rws_top $vx2 $vy2 4 5
island::rect m4 $rws_x1 $rws_top $rws_x2 [expr {$rws_top + 0.6}]
island::net vss_strap metal4 [expr {$rws_x1 + 0.5}] [expr {$rws_top + 0.3}]
island::rect rm4 $rws_x1 $y_rail $rws_x2 $rws_top
set rws_length [expr {$rws_top - $y_rail}]
island::rect m4 $rws_x1 [expr {$y_bottom + 0.2}] $rws_x2 $y_rail
island::stack [expr {$rws_x1 + 0.2}] [expr {$y_bottom + 0.2}] [expr {$rws_x2 - 0.2}] [expr {$y_rail - 0.2}] 2 4

# ---------------------------------------------------------------------------
# Spines and rail
# ---------------------------------------------------------------------------
# The spines cross the in line on metal 2, which couples to metal 4 at a
# quarter of the rate of metal 3.
set cross [expr {$line_w / 2.0 + 1.2}]
foreach {x y1 y2} [list $x_sh $y_sh [expr {$y_top - 0.5}] \
                        $x_vdd $y_vdd2 [expr {$y_top - 0.5}] \
                        $x_vss [expr {$y_bottom + 0.2}] [expr {$y_vss1 + 0.4}]] {
    island::rect m3 $x $y1 [expr {$x + $spine_w}] [expr {-$cross}]
    island::rect m3 $x $cross [expr {$x + $spine_w}] $y2
    island::rect m2 $x [expr {-$cross}] [expr {$x + $spine_w}] $cross
    island::stack $x [expr {-$cross}] [expr {$x + $spine_w}] [expr {-$cross + 0.8}] 2 3
    island::stack $x [expr {$cross - 0.8}] [expr {$x + $spine_w}] $cross 2 3
}
island::stack $x_vss [expr {$y_bottom + 0.2}] [expr {$x_vss + $spine_w}] [expr {$y_rail - 0.2}] 2 3
foreach name {sh vdd} x [list $x_sh $x_vdd] {
    island::stack $x [expr {$y_top - 1.2}] [expr {$x + $spine_w}] [expr {$y_top - 0.5}] 2 3
    island::rect m2 $x [expr {$y_top - 1.2}] [expr {$x + $spine_w}] $y_top
    island::pin $name metal2 $x [expr {$y_top - 0.5}] [expr {$x + $spine_w}] $y_top
}

island::rail $width $y_bottom $y_rail

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------
island::pin in  metal4 0 [expr {-$line_w / 2.0}] 0.5 [expr {$line_w / 2.0}]
island::pin out metal4 [expr {$width - 0.5}] [expr {-$line_w / 2.0}] $width [expr {$line_w / 2.0}]

puts [format "RWB W=%.2f L=%.2f" $rwb_w $rwb_length]
puts [format "RWS W=%.2f L=%.2f" $rws_w $rws_length]
island::finish $cell
quit -noprompt
