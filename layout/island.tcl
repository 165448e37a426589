# ---------------------------------------------------------------------------
# island.tcl
# Switch island shared by the attenuator cells
# ---------------------------------------------------------------------------
# island::size FINGERW FINGERS ROWS ?OPTION VALUE ...?
#     returns {width height} of the island outline in um
# island::draw CELL N FINGERW FINGERS ROWS X Y ?OPTION VALUE ...?
#     draws switch N with its lower-left outline corner at (X, Y) in um,
#     labels pwN and dnwN as ports on metal 1, prints the island line, and
#     returns a dict of boxes {x1 y1 x2 y2} in um:
#       outline   n-well outer edge of the island
#       pwell     p-well inside the ring
#       drain     metal-3 collector on the left edge
#       source    metal-3 collector on the right edge
#       gate      metal-1 bar, leaving through the top or bottom edge
#       tap       metal-1 p-well tap, leaving through the right edge
#       ring      metal-1 n-well tap along the bottom or top edge
#     and pw2dn_area pw2dn_perim ps2dn_area ps2dn_perim (um2, um).
#     Options: gate top|bottom (default top), taps bottom|top (default
#     bottom) for the side of the n-well tap and of the p-well tap that
#     leaves the island. The outline does not depend on them.
#     Outlines of two islands must stay 5.5 um apart (dnwell.3).
# The wiring helpers below it (rect, stack, bounds, place, xhigh,
# segments, landing, cuts, report_landing, report_port, drc_report, mim,
# pad_to, mirror, tap_down, strap, pin, net, rail, finish) work in um, and those that place a kit device return its box
# {x1 y1 x2 y2}. The parts at the end (levels, start, rf_line, bias,
# mid_bias, vss_strap, frame) are shared by cell_6db and cell_3db.

namespace eval island {

    # Generator geometry of an nfet_01v8 finger at L = 0.15 um
    variable pitch      0.48
    variable finger     0.77
    variable strip      0.145
    variable gate_pad   2.66
    variable gate_top   2.89
    variable poly_end   2.94

    # Floor plan in the p-well
    variable row_first  3.85
    variable row_pitch  6.15
    variable top_margin 3.85
    variable diff_left  0.85
    variable diff_right 0.50

    # Ring: deep n-well 1.1 um inside, n-well 0.4 um outside it
    variable ring       1.50
    variable dnw_inset  0.40

    # Floor plan of the bridged-T cells
    variable line_w     10.0    ;# metal-4 RF line at the edges
    variable clear      5.5     ;# island outline to the cell edge
    variable stub       2.4     ;# plain metal 4 of the in port, left of RWB
    variable spine_w    0.8
    variable space      0.35    ;# between kit devices

    # res_high_po_5p73 segments as the generator draws them
    variable res_w      5.73
    variable res_gap    0.48    ;# between segments, and between groups
    variable head_l     2.08    ;# poly beyond each end of the body
}

proc island::fmt {value} {
    return [format %.3f $value]
}

proc island::round {values} {
    set result {}
    foreach value $values {
        lappend result [expr {double([fmt $value])}]
    }
    return $result
}

proc island::rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Metal FROM to metal TO over one box, with the cuts between. Via4 needs
# a box of 1.6 um and keeps 0.15 um inside it for the metal-5 overlap.
proc island::stack {x1 y1 x2 y2 from to} {
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        if {$level < $to} {
            set inset [expr {$level == 4 ? 0.15 : 0.10}]
            rect [lindex $cuts [expr {$level - 1}]] \
                [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
    }
}

# Box of a placed cell in um, leaving nothing selected
proc island::bounds {name} {
    select cell $name
    set saved [units]
    units microns
    set values [box values]
    units {*}$saved
    select clear
    return [round $values]
}

proc island::place {name generator parameters x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sky130::$generator $name {*}$parameters
    return [bounds $name]
}

proc island::row_counts {fingers rows} {
    set base  [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]
    set counts {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend counts [expr {$base + ($row < $extra ? 1 : 0)}]
    }
    return $counts
}

proc island::row_length {fingers} {
    variable pitch
    variable finger
    return [expr {($fingers - 1) * $pitch + $finger}]
}

# P-well width and height
proc island::well {fingerw fingers rows} {
    variable diff_left
    variable diff_right
    variable row_first
    variable row_pitch
    variable top_margin
    set longest [lindex [row_counts $fingers $rows] 0]
    set width  [expr {$diff_left + [row_length $longest] + $diff_right}]
    set center [expr {$row_first + $fingerw / 2.0 - 2.5}]
    set height [expr {$center + ($rows - 1) * ($row_pitch + $fingerw - 5.0) \
                      + $fingerw / 2.0 + $top_margin - 2.5}]
    return [list $width $height]
}

proc island::size {fingerw fingers rows args} {
    variable ring
    lassign [well $fingerw $fingers $rows] width height
    return [list [expr {$width + 2 * $ring}] [expr {$height + 2 * $ring}]]
}

proc island::options {values} {
    set options [dict create gate top taps bottom]
    foreach {key value} $values {
        if {![dict exists $options $key]} {
            error "island: unknown option $key"
        }
        dict set options $key $value
    }
    if {[dict get $options gate] ni {top bottom} || [dict get $options taps] ni {top bottom}} {
        error "island: gate and taps take top or bottom"
    }
    return $options
}

proc island::draw {cell index fingerw fingers rows x y args} {
    variable pitch
    variable strip
    variable gate_pad
    variable gate_top
    variable poly_end
    variable row_first
    variable row_pitch
    variable diff_left
    variable ring
    variable dnw_inset

    set options [options $args]
    set gate_side [dict get $options gate]
    set tap_side  [dict get $options taps]

    lassign [well $fingerw $fingers $rows] width height
    set x0 [expr {$x + $ring}]
    set y0 [expr {$y + $ring}]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $height}]
    set half [expr {$fingerw / 2.0}]
    set extra [expr {$fingerw - 5.0}]

    # Deep n-well and n-well ring
    set dnw [expr {$ring - $dnw_inset}]
    rect dnwell [expr {$x0 - $dnw}] [expr {$y0 - $dnw}] [expr {$x1 + $dnw}] [expr {$y1 + $dnw}]
    rect nwell $x [expr {$y}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    erase nwell

    # N-well tap along one side of the ring. Where the gate bar leaves on
    # the same side, the tap keeps its diffusion and li but its metal
    # starts right of the bar.
    if {$tap_side eq "bottom"} {
        set ty1 [expr {$y0 - 1.00}]
        set ty2 [expr {$y0 - 0.50}]
    } else {
        set ty1 [expr {$y1 + 0.50}]
        set ty2 [expr {$y1 + 1.00}]
    }
    set mx1 [expr {$gate_side eq $tap_side ? $x0 + 0.85 : $x0 - 0.56}]
    rect nsd  [expr {$x0 - 0.60}] $ty1 [expr {$x1 + 0.60}] $ty2
    rect nsc  [expr {$x0 - 0.48}] [expr {$ty1 + 0.165}] [expr {$x1 + 0.48}] [expr {$ty2 - 0.165}]
    rect li   [expr {$x0 - 0.56}] [expr {$ty1 + 0.08}] [expr {$x1 + 0.56}] [expr {$ty2 - 0.08}]
    rect mcon [expr {$mx1 + 0.08}] [expr {$ty1 + 0.165}] [expr {$x1 + 0.48}] [expr {$ty2 - 0.165}]
    set ringbox [list $mx1 [expr {$ty1 + 0.06}] [expr {$x1 + 0.56}] [expr {$ty2 - 0.06}]]
    rect m1 {*}$ringbox

    # P-well taps along the bottom and top of the p-well
    set dx [expr {$x0 + $diff_left}]
    foreach py [list [expr {$y0 + 0.25}] [expr {$y1 - 0.75}]] {
        set py2 [expr {$py + 0.50}]
        rect psd  $dx $py [expr {$x1 - 0.30}] $py2
        rect psc  [expr {$dx + 0.12}] [expr {$py + 0.165}] [expr {$x1 - 0.42}] [expr {$py2 - 0.165}]
        rect li   [expr {$dx + 0.04}] [expr {$py + 0.08}] [expr {$x1 - 0.34}] [expr {$py2 - 0.08}]
        rect mcon [expr {$dx + 0.12}] [expr {$py + 0.165}] [expr {$x1 - 0.42}] [expr {$py2 - 0.165}]
        rect m1   $dx [expr {$py + 0.10}] [expr {$x1 - 0.30}] [expr {$py2 - 0.10}]
    }
    if {$tap_side eq "bottom"} {
        set tapbox [list $dx [expr {$y0 + 0.35}] [expr {$x1 + $ring}] [expr {$y0 + 0.65}]]
    } else {
        set tapbox [list $dx [expr {$y1 - 0.65}] [expr {$x1 + $ring}] [expr {$y1 - 0.35}]]
    }
    rect m1 {*}$tapbox

    # Finger rows, each a generator instance
    set counts [row_counts $fingers $rows]
    set centers {}
    set row 0
    foreach count $counts {
        set yc [expr {$y0 + $row_first + $extra / 2.0 + $row * ($row_pitch + $extra)}]
        lappend centers $yc
        box [fmt $dx]um [fmt [expr {$yc - $half - ($poly_end - 2.5)}]]um \
            [fmt $dx]um [fmt [expr {$yc - $half - ($poly_end - 2.5)}]]um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 M${index}_row$row \
            w $fingerw l 0.15 nf $count guard 0
        set length [row_length $count]

        # Gate straps over the alternating poly contacts
        foreach side {1 -1} {
            set ya [expr {$yc + $side * ($half + $gate_pad - 2.5)}]
            set yb [expr {$yc + $side * ($half + $gate_top - 2.5)}]
            rect m1 [expr {$x0 + 0.25}] [expr {min($ya, $yb)}] [expr {$dx + $length - 0.10}] [expr {max($ya, $yb)}]
        }

        # Drain bus on the upper half, source bus on the lower half
        set dlo [expr {$yc + 0.20}]
        set dhi [expr {$yc + $half - 0.10}]
        set slo [expr {$yc - $half + 0.10}]
        set shi [expr {$yc - 0.20}]
        for {set k 0} {$k <= $count} {incr k} {
            set xc [expr {$dx + $strip + $k * $pitch}]
            if {$k % 2 == 0} {
                set va $dlo
                set vb $dhi
            } else {
                set va $slo
                set vb $shi
            }
            rect m1   [expr {$xc - 0.13}] [expr {$va + 0.04}] [expr {$xc + 0.13}] [expr {$vb - 0.04}]
            rect via1 [expr {$xc - 0.13}] [expr {$va + 0.10}] [expr {$xc + 0.13}] [expr {$vb - 0.10}]
        }
        # Metal 3 doubles each bus along its length, because a bus of
        # metal 2 alone adds about 0.2 ohm to a 420 um switch.
        set last  [expr {$dx + $strip + $count * $pitch}]
        set first [expr {$dx + $strip + $pitch}]
        foreach {xa xb ya yb} [list [expr {$x0 - 1.45}] [expr {$last + 0.13}] $dlo $dhi \
                                    [expr {$first - 0.13}] [expr {$x1 + 1.45}] $slo $shi] {
            rect m2 $xa $ya $xb $yb
            rect m3 $xa $ya $xb $yb
            rect via2 [expr {$xa + 0.10}] [expr {$ya + 0.10}] [expr {$xb - 0.10}] [expr {$yb - 0.10}]
        }
        incr row
    }
    set bottom [expr {[lindex $centers 0] - $half}]
    set top    [expr {[lindex $centers end] + $half}]

    # Right bar joining the two p-well taps
    set bar [expr {$dx + $strip + [lindex $counts 0] * $pitch + 0.28}]
    rect m1 $bar [expr {$y0 + 0.35}] [expr {$bar + 0.30}] [expr {$y1 - 0.35}]

    # Metal-3 collectors
    set drainbox  [list [expr {$x0 - 1.45}] [expr {$bottom + 0.10}] [expr {$x0 - 0.05}] [expr {$top - 0.10}]]
    set sourcebox [list [expr {$x1 + 0.05}] [expr {$bottom + 0.10}] [expr {$x1 + 1.45}] [expr {$top - 0.10}]]
    rect m3 {*}$drainbox
    rect m3 {*}$sourcebox

    # Gate bar, out through the top or the bottom of the ring
    if {$gate_side eq "top"} {
        set gy1 [expr {[lindex $centers 0] - $half - ($gate_top - 2.5)}]
        set gatebox [list [expr {$x0 + 0.25}] $gy1 [expr {$x0 + 0.65}] [expr {$y1 + $ring}]]
    } else {
        set gy2 [expr {[lindex $centers end] + $half + ($gate_top - 2.5)}]
        set gatebox [list [expr {$x0 + 0.25}] $y [expr {$x0 + 0.65}] $gy2]
    }
    rect m1 {*}$gatebox

    # Labels at the taps
    box [fmt [expr {$x1 - 1.0}]]um [fmt [lindex $tapbox 1]]um [fmt [expr {$x1 - 1.0}]]um [fmt [lindex $tapbox 3]]um
    label pw$index FreeSans 0.3 0 0 0 c metal1
    port make
    box [fmt [expr {$x0 + 1.0}]]um [fmt [lindex $ringbox 1]]um [fmt [expr {$x0 + 1.0}]]um [fmt [lindex $ringbox 3]]um
    label dnw$index FreeSans 0.3 0 0 0 c metal1
    port make

    # Junction figures
    set outer_w [expr {$width + 2 * $ring}]
    set outer_h [expr {$height + 2 * $ring}]
    set figures [dict create \
        pw2dn_area  [format %.2f [expr {$width * $height}]] \
        pw2dn_perim [format %.2f [expr {2 * ($width + $height)}]] \
        ps2dn_area  [format %.2f [expr {$outer_w * $outer_h}]] \
        ps2dn_perim [format %.2f [expr {2 * ($outer_w + $outer_h)}]]]
    puts [format "island %s pw%d pw2dn_area=%s pw2dn_perim=%s ps2dn_area=%s ps2dn_perim=%s" \
        $cell $index {*}[dict values $figures]]

    return [dict merge [dict create \
        outline [round [list $x $y [expr {$x1 + $ring}] [expr {$y1 + $ring}]]] \
        pwell   [round [list $x0 $y0 $x1 $y1]] \
        drain   [round $drainbox] \
        source  [round $sourcebox] \
        gate    [round $gatebox] \
        tap     [round $tapbox] \
        ring    [round $ringbox]] $figures]
}

# ---------------------------------------------------------------------------
# Wiring helpers
# ---------------------------------------------------------------------------
# Each kit generator is placed by its lower-left corner, so heights are
# worked out first: an xhigh resistor is l - 0.16 + 4.32 um tall.
proc island::xhigh {name length x top} {
    set height [expr {$length - 0.16 + 4.32}]
    return [place $name sky130_fd_pr__res_xhigh_po_0p35 \
        [list l $length guard 0] [expr {$x - 0.175}] [expr {$top - $height}]]
}

# Width and height of COUNT upright res_high_po_5p73 segments of LENGTH
proc island::segments_size {count length} {
    variable res_w
    variable res_gap
    variable head_l
    return [round [list [expr {$count * $res_w + ($count - 1) * $res_gap}] \
                        [expr {$length + 2 * $head_l}]]]
}

# COUNT res_high_po_5p73 segments of LENGTH side by side, with the lower-left
# corner at (X, Y), upright (heads along the bottom and the top) or turned
# (heads along the left and the right). Returns a dict of boxes: box, and
# the metal-1 strap over each row of heads, bottom and top or left and right.
# The generator leaves the heads of every segment apart, so each row of
# heads is strapped here over the metal 1 of the heads.
proc island::segments {name count length x y {orient upright}} {
    variable res_w
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name \
        w $res_w l $length nx $count guard 0
    select cell $name
    if {$orient eq "turned"} {
        rotate 90
    }
    move to [fmt $x]um [fmt $y]um
    select clear
    set box [bounds $name]
    lassign $box x1 y1 x2 y2

    if {$orient eq "turned"} {
        set first  [list [expr {$x1 + 0.06}] [expr {$y1 + 0.02}] [expr {$x1 + 2.105}] [expr {$y2 - 0.02}]]
        set second [list [expr {$x2 - 2.105}] [expr {$y1 + 0.02}] [expr {$x2 - 0.06}] [expr {$y2 - 0.02}]]
        set keys {left right}
    } else {
        set first  [list [expr {$x1 + 0.02}] [expr {$y1 + 0.06}] [expr {$x2 - 0.02}] [expr {$y1 + 2.105}]]
        set second [list [expr {$x1 + 0.02}] [expr {$y2 - 2.105}] [expr {$x2 - 0.02}] [expr {$y2 - 0.06}]]
        set keys {bottom top}
    }
    rect m1 {*}$first
    rect m1 {*}$second
    return [dict create box $box [lindex $keys 0] [round $first] [lindex $keys 1] [round $second]]
}

# Landing 0.2 um inside STRAP, cut to SIZE from its END (left, right,
# bottom or top) if given
proc island::landing {strap {end ""} {size 0}} {
    lassign $strap x1 y1 x2 y2
    set x1 [expr {$x1 + 0.2}]
    set y1 [expr {$y1 + 0.2}]
    set x2 [expr {$x2 - 0.2}]
    set y2 [expr {$y2 - 0.2}]
    switch -- $end {
        left   {set x2 [expr {$x1 + $size}]}
        right  {set x1 [expr {$x2 - $size}]}
        bottom {set y2 [expr {$y1 + $size}]}
        top    {set y1 [expr {$y2 - $size}]}
        ""     {}
        default {error "island: landing end is left, right, bottom or top"}
    }
    return [round [list $x1 $y1 $x2 $y2]]
}

# Cuts of each via level from FROM up to TO inside a box, counted on the
# CIF that goes into the GDS. A via drawn too small for a cut counts zero.
proc island::cuts {x1 y1 x2 y2 from to} {
    set counts {}
    for {set level $from} {$level < $to} {incr level} {
        feedback clear
        box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
        cif see VIA$level
        lappend counts via$level [feedback count]
        feedback clear
    }
    return $counts
}

# Landing line of a step resistor: its NODE, whether the stack covers the
# whole head strap (full) or part of it, and the cuts of every via level
# in BOX up to metal TOP
proc island::report_landing {resistor node cover box top} {
    puts [concat landing $resistor $node $cover [cuts {*}$box 1 $top]]
}

# Port line: the via4 cuts where NODE changes from metal 4 to metal 5
proc island::report_port {node box} {
    puts [concat port $node [cuts {*}$box 4 5]]
}

# DRC of the whole cell, which stays on while the cell is drawn
proc island::drc_report {} {
    select top cell
    drc check
    drc catchup
    puts "drc errors [drc list count total]"
    select clear
}

proc island::mim {name side x y} {
    return [place $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $x $y]
}

# Pad of an xhigh resistor run in metal 1 to level Y, with a via to metal 2
proc island::pad_to {bounds end y {via 1}} {
    lassign $bounds x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$end eq "top"} {
        set from [expr {$y2 - 1.0}]
    } else {
        set from [expr {$y1 + 1.0}]
    }
    rect m1 [expr {$xc - 0.2}] [expr {min($from, $y - 0.3)}] \
        [expr {$xc + 0.2}] [expr {max($from, $y + 0.3)}]
    if {$via} {
        stack [expr {$xc - 0.25}] [expr {$y - 0.3}] [expr {$xc + 0.25}] [expr {$y + 0.3}] 1 2
    }
}

# Mirror a placed cell left to right in place, returning its box
proc island::mirror {name} {
    select cell $name
    sideways
    return [bounds $name]
}

# Metal-3 node (a MIM bottom plate or a bridge) down to an xhigh resistor
proc island::tap_down {name bounds length top} {
    lassign $bounds x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0 + 1.5}]
    rect m3 [expr {$xc - 0.5}] [expr {$y1 - 2.0}] [expr {$xc + 0.5}] [expr {$y1 + 0.2}]
    stack [expr {$xc - 0.5}] [expr {$y1 - 2.0}] [expr {$xc + 0.5}] [expr {$y1 - 1.0}] 1 3
    set r [xhigh $name $length $xc $top]
    rect m1 [expr {$xc - 0.2}] [expr {[lindex $r 3] - 1.0}] [expr {$xc + 0.2}] [expr {$y1 - 1.0}]
    return $r
}

# Metal 4 over a collector, with via3 along its length
proc island::strap {bounds} {
    lassign $bounds x1 y1 x2 y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
}

proc island::pin {name layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
    port make
}

proc island::net {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}

# Ground rail of metal 1 and 2 over a substrate tap, labelled vss
proc island::rail {width bottom top} {
    rect psd  0.3 [expr {$bottom + 0.6}] [expr {$width - 0.3}] [expr {$top - 0.6}]
    rect psc  0.5 [expr {$bottom + 0.8}] [expr {$width - 0.5}] [expr {$top - 0.8}]
    rect li   0.4 [expr {$bottom + 0.7}] [expr {$width - 0.4}] [expr {$top - 0.7}]
    rect mcon 0.5 [expr {$bottom + 0.8}] [expr {$width - 0.5}] [expr {$top - 0.8}]
    stack 0 $bottom $width $top 1 2
    pin vss metal2 0 $bottom $width [expr {$bottom + 0.5}]
}

# Size line, then the .mag files and the GDS in build/layout
proc island::finish {cell} {
    select top cell
    set saved [units]
    units microns
    lassign [box values] x1 y1 x2 y2
    units {*}$saved
    puts [format "%s size %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

    file mkdir build/layout
    set cells {}
    foreach name [cellname list allcells] {
        if {$name ne "(UNNAMED)"} {
            cellname filepath $name build/layout
            lappend cells $name
        }
    }
    writeall force {*}$cells
    gds write build/layout/$cell.gds
    for {set entry 1} {$entry <= [feedback count]} {incr entry} {
        feedback find $entry
        puts "feedback: [feedback why]"
    }
}

# ---------------------------------------------------------------------------
# Parts of the bridged-T cells
# ---------------------------------------------------------------------------
# Bias lines over the series islands, which are centred on y = 0 with
# their bottom at Y_SERIES, and under the shunt islands, whose bottom is
# at Y_SHUNT. ABOVE holds the longest RPW and RDNW over the series
# islands, BELOW the longest RG and RDNW under the shunt islands. Returns
# bias_bot y_vss1 y_vdd1 y_se y_top bias_top y_sh y_vdd2 y_rail y_bottom.
proc island::levels {y_series y_shunt above below rws_l} {
    lassign $above rpw_l rdnw_l
    lassign $below rg_l rdnw_below_l
    set bias_bot [expr {-$y_series + 0.5}]
    set y_vss1   [expr {$bias_bot + $rpw_l - 0.16 + 4.32 + 1.0}]
    set y_vdd1   [expr {$bias_bot + $rdnw_l - 0.16 + 4.32 + 1.0}]
    set y_se     [expr {$y_vdd1 + 1.0}]
    set y_top    [expr {$y_se + 0.9}]
    set bias_top [expr {$y_shunt - 0.5}]
    set y_sh     [expr {$bias_top - ($rg_l - 0.16 + 4.32) - 1.0}]
    set y_vdd2   [expr {$bias_top - ($rdnw_below_l - 0.16 + 4.32) - 1.0}]
    set y_rail   [expr {min($y_vdd2 - 1.0, $y_shunt - $rws_l)}]
    set y_bottom [expr {$y_rail - 3.0}]
    return [list $bias_bot $y_vss1 $y_vdd1 $y_se $y_top $bias_top $y_sh $y_vdd2 $y_rail $y_bottom]
}

proc island::start {cell} {
    load $cell -silent
    box 0 0 0 0
}

# In stub, RWB from it to the DRAIN collector and the out line from the
# SOURCE collector to the cell edge at WIDTH, all centred on y = 0.
# Returns the drawn length of RWB.
proc island::rf_line {drain source strap_w width} {
    variable line_w
    variable stub
    set x_drain  [lindex $drain 0]
    set x_source [lindex $source 0]
    rect m4  0 [expr {-$line_w / 2.0}] $stub [expr {$line_w / 2.0}]
    rect rm4 $stub [expr {-$strap_w / 2.0}] $x_drain [expr {$strap_w / 2.0}]
    net in_strap metal4 [expr {$x_drain + 0.7}] 0
    rect m4  $x_source [expr {-$line_w / 2.0}] $width [expr {$line_w / 2.0}]
    return [expr {$x_drain - $stub}]
}

# RG, RDNW and RPW of switch INDEX, drawn by draw as SW. They stand on
# BASE above the island or hang from BASE below it, with their pads on
# the lines at LEVELS {gate ring tap}. Below the island RPW runs on into
# the rail in metal 1 and takes no via. Returns the x of the three.
proc island::bias {index sw side base lengths levels} {
    lassign [dict get $sw gate] gx1 gy1 gx2 gy2
    lassign [dict get $sw ring] rx1 ry1 rx2 ry2
    lassign [dict get $sw tap]  tx1 ty1 tx2 ty2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    set ring_x [expr {$rx1 + 1.2}]
    set tap_x  [expr {$tx2 - 0.5}]
    if {$side eq "above"} {
        set edges   [list [expr {$gy2 - 0.5}] $ry1 $ty1]
        set label_y [expr {$gy2 - 0.2}]
    } else {
        set edges   [list [expr {$gy1 + 0.5}] $ry2 $ty2]
        set label_y [expr {$gy1 + 0.2}]
    }
    set spans [list $gx1 $gx2 \
                    [expr {$ring_x - 0.2}] [expr {$ring_x + 0.2}] \
                    [expr {$tap_x - 0.2}]  [expr {$tap_x + 0.2}]]

    foreach prefix {RG RDNW RPW} length $lengths x [list $gate_x $ring_x $tap_x] \
            {x1 x2} $spans edge $edges level $levels {
        if {$side eq "above"} {
            set r [xhigh $prefix$index $length $x [expr {$base + $length - 0.16 + 4.32}]]
            rect m1 $x1 $edge $x2 [expr {[lindex $r 1] + 1.0}]
            pad_to $r top $level
        } else {
            set r [xhigh $prefix$index $length $x $base]
            rect m1 $x1 [expr {[lindex $r 3] - 1.0}] $x2 $edge
            pad_to $r bottom $level [expr {$prefix ne "RPW"}]
        }
    }
    net g$index metal1 $gate_x $label_y
    return [list $gate_x $ring_x $tap_x]
}

# RMID at X from the metal-3 node whose edge toward it is at NODE, placed
# like the bias resistors and with its pad on the line at LEVEL. Below
# the stack it runs on into the rail without a via.
proc island::mid_bias {name length x side base node level} {
    if {$side eq "above"} {
        set r [xhigh $name $length $x [expr {$base + $length - 0.16 + 4.32}]]
        rect m3 [expr {$x - 0.3}] [expr {$node - 1.0}] [expr {$x + 0.3}] [expr {[lindex $r 1] + 1.3}]
        stack [expr {$x - 0.3}] [expr {[lindex $r 1] + 0.5}] [expr {$x + 0.3}] [expr {[lindex $r 1] + 1.3}] 1 3
        pad_to $r top $level
    } else {
        set r [xhigh $name $length $x $base]
        rect m3 [expr {$x - 0.3}] [expr {[lindex $r 3] - 1.3}] [expr {$x + 0.3}] [expr {$node + 1.0}]
        stack [expr {$x - 0.3}] [expr {[lindex $r 3] - 1.3}] [expr {$x + 0.3}] [expr {[lindex $r 3] - 0.5}] 1 3
        pad_to $r bottom $level 0
    }
}

# RWS, the metal-4 strap from the top of COLLECTOR down to the rail, with
# its END edge (left or right) at X. Its top edge stays LENGTH above the
# rail. Returns the drawn length.
proc island::vss_strap {collector end x strap_w length y_rail y_bottom} {
    lassign $collector cx1 cy1 cx2 cy2
    if {$end eq "right"} {
        set x2 $x
        set x1 [expr {$x2 - $strap_w}]
        set reach   [list $cx1 $x2]
        set label_x [expr {$x2 - 0.5}]
    } else {
        set x1 $x
        set x2 [expr {$x1 + $strap_w}]
        set reach   [list $x1 $cx2]
        set label_x [expr {$x1 + 0.5}]
    }
    set top [expr {$y_rail + $length}]
    stack [lindex $reach 0] $top [lindex $reach 1] $cy2 4 5
    rect m4 $x1 $top $x2 [expr {$top + 0.6}]
    net vss_strap metal4 $label_x [expr {$top + 0.3}]
    rect rm4 $x1 $y_rail $x2 $top
    rect m4 $x1 [expr {$y_bottom + 0.2}] $x2 $y_rail
    stack [expr {$x1 + 0.2}] [expr {$y_bottom + 0.2}] [expr {$x2 - 0.2}] [expr {$y_rail - 0.2}] 2 4
    return [expr {$top - $y_rail}]
}

# Spines sh, vdd and vss at XS, the rail and the in and out ports. sh and
# vdd rise from their lines at LEVELS to pins at Y_TOP, and vss rises from
# the rail to its own line. The spines cross the RF line on metal 2,
# which couples to metal 4 at a quarter of the rate of metal 3.
proc island::frame {width xs levels y_top y_bottom y_rail} {
    variable line_w
    variable spine_w
    lassign $xs     x_sh x_vdd x_vss
    lassign $levels y_sh y_vdd y_vss

    set cross [expr {$line_w / 2.0 + 1.2}]
    foreach {x y1 y2} [list $x_sh  $y_sh [expr {$y_top - 0.5}] \
                            $x_vdd $y_vdd [expr {$y_top - 0.5}] \
                            $x_vss [expr {$y_bottom + 0.2}] [expr {$y_vss + 0.4}]] {
        rect m3 $x $y1 [expr {$x + $spine_w}] [expr {-$cross}]
        rect m3 $x $cross [expr {$x + $spine_w}] $y2
        rect m2 $x [expr {-$cross}] [expr {$x + $spine_w}] $cross
        stack $x [expr {-$cross}] [expr {$x + $spine_w}] [expr {-$cross + 0.8}] 2 3
        stack $x [expr {$cross - 0.8}] [expr {$x + $spine_w}] $cross 2 3
    }
    stack $x_vss [expr {$y_bottom + 0.2}] [expr {$x_vss + $spine_w}] [expr {$y_rail - 0.2}] 2 3
    foreach name {sh vdd} x [list $x_sh $x_vdd] {
        stack $x [expr {$y_top - 1.2}] [expr {$x + $spine_w}] [expr {$y_top - 0.5}] 2 3
        rect m2 $x [expr {$y_top - 1.2}] [expr {$x + $spine_w}] $y_top
        pin $name metal2 $x [expr {$y_top - 0.5}] [expr {$x + $spine_w}] $y_top
    }

    rail $width $y_bottom $y_rail
    pin in  metal4 0 [expr {-$line_w / 2.0}] 0.5 [expr {$line_w / 2.0}]
    pin out metal4 [expr {$width - 0.5}] [expr {-$line_w / 2.0}] $width [expr {$line_w / 2.0}]
}
