# ---------------------------------------------------------------------------
# driver.tcl
# Layout of the gate line driver
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] island.tcl]

set cell driver

# Old outputs go first, so that a failed run leaves none that make could
# take for current.
file delete -force build/layout/$cell.gds build/layout/$cell.mag

# ---------------------------------------------------------------------------
# Device sizes, as in xschem/driver.sch
# ---------------------------------------------------------------------------
# Every device is a kit generator instance with its gate contacts in local
# interconnect only (viagate 0), so the metal-1 strips of source and drain
# run straight past them. The first inverter and MNb have their contacts on
# one side, facing the gap between the nfets and the pfets. MPb alternates its contacts, so
# a poly bar under it joins the middle finger to the outer two.

set devices {
    MPa pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 0 botc 1 viagate 0}
    MNa nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0}
    MPb pfet_01v8 {w 5 l 0.15 nf 3 guard 0 viagate 0}
    MNb nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0}
}

# Generator geometry about each instance's origin: diffusion bottom and top
set diffusion {
    MPa {-0.820 1.180}
    MNa {-0.655 0.345}
    MPb {-2.500 2.500}
    MNb {-2.155 1.845}
}
set strip_half 0.115    ;# metal-1 strip half width
set strip_nf1  0.22     ;# strip centres of a single finger, either side
set pitch      0.48     ;# strip pitch of MPb
set pad_gap    0.235    ;# pfet diffusion edge to gate contact li, 0.19 on nfets
set pad_h      0.17
set poly_end   0.485    ;# diffusion edge to the far edge of MPb's contact poly
set finger_end 0.13     ;# poly beyond the diffusion at a finger with no contact

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# One column a pair, vss rail along the bottom and vdd rail along the top,
# each over its own tap row. The nfets stand on the lower half with their
# tops aligned, the pfets hang from the upper half with their bottoms
# aligned, and the gate contacts, the inverter node and the line face each
# other in the gap between. The input rises to the top edge on metal 2 at
# the left of the pair and the line drops to the bottom edge at its right.

# Pairs left to right in the order of rf_core's gate-line pins along its
# top edge, each with its input
set pairs {
    se3 qn3
    sh3 q3
    sh2 q2
    se2 qn2
    sh1 q1
    se1 qn1
    sh0 q0
    se0 qn0
}
set ports {q3 q2 q1 q0 qn3 qn2 qn1 qn0 sh3 sh2 sh1 sh0 se3 se2 se1 se0 vdd vss}

set margin   0.6
set slot     6.6      ;# pair pitch
set land     0.8      ;# via landing, so that Magic writes its cuts
set in_x     0.8      ;# input trunk centre from the slot's left edge
set first_x  2.0      ;# first inverter
set second_x 4.6      ;# second inverter
set line_x   6.1      ;# line trunk

set rail_top    1.1   ;# vss rail 0 .. 1.1
set tap_lo      0.35  ;# p and n tap rows, 0.5 um each
set ndiff_lo    1.8   ;# MNb bottom
set ndiff_hi    5.8   ;# MNa and MNb tops
set out_lo      6.5   ;# line bar
set in_lo       6.6   ;# input jog in li
set node_lo     7.5   ;# inverter node bar
set well_lo     7.8
set pdiff_lo    8.8   ;# MPa and MPb bottoms
set pdiff_hi    13.8  ;# MPb top
set ntap_lo     14.8
set vdd_lo      14.55
set height      15.6

set width [expr {2 * $margin + ([llength $pairs] / 2 - 1) * $slot + $line_x + $land / 2.0}]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Kit generator instance with its origin at (x, y)
proc put {name device parameters x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [island::fmt $x]um [island::fmt $y]um
    identify $name
    select clear
}

# li to metal 1 contact centred on (x, y)
proc contact {x y} {
    island::rect li   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    island::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    island::rect m1   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal 1 to metal 2 on a full landing centred on (x, y)
proc landing {x y} {
    global land
    set half [expr {$land / 2.0}]
    island::stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 1 2
}

# Tap row of the given diffusion and contact types, under a metal-1 rail
proc tap_row {diffusion cut x1 y1 x2 y2} {
    island::rect $diffusion $x1 $y1 $x2 $y2
    island::rect $cut  [expr {$x1 + 0.12}] [expr {$y1 + 0.165}] [expr {$x2 - 0.12}] [expr {$y2 - 0.165}]
    island::rect li    [expr {$x1 + 0.04}] [expr {$y1 + 0.08}]  [expr {$x2 - 0.04}] [expr {$y2 - 0.08}]
    island::rect mcon  [expr {$x1 + 0.12}] [expr {$y1 + 0.165}] [expr {$x2 - 0.12}] [expr {$y2 - 0.165}]
}

# Metal-1 extension of a strip centred on x between y1 and y2
proc strip {x y1 y2} {
    global strip_half
    island::rect m1 [expr {$x - $strip_half}] [expr {min($y1, $y2)}] [expr {$x + $strip_half}] [expr {max($y1, $y2)}]
}

# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------

cellname rename (UNNAMED) $cell
load $cell
units microns

set origin_y [dict create \
    MPa [expr {$pdiff_lo - [lindex [dict get $diffusion MPa] 0]}] \
    MNa [expr {$ndiff_hi - [lindex [dict get $diffusion MNa] 1]}] \
    MPb [expr {$pdiff_lo - [lindex [dict get $diffusion MPb] 0]}] \
    MNb [expr {$ndiff_lo - [lindex [dict get $diffusion MNb] 0]}]]
set pad_lo [expr {$pdiff_lo - $pad_gap - $pad_h}]
set pad_hi [expr {$pdiff_lo - $pad_gap}]
set vdd_hi [expr {$vdd_lo + 1.0}]

set pins {}
set index 0
foreach {line input} $pairs {
    set x0 [expr {$margin + $index * $slot}]
    set xi [expr {$x0 + $in_x}]
    set xa [expr {$x0 + $first_x}]
    set xb [expr {$x0 + $second_x}]
    set xl [expr {$x0 + $line_x}]
    set left  [expr {$xa - $strip_nf1}]
    set right [expr {$xa + $strip_nf1}]

    # Devices
    foreach {name device parameters} $devices {
        set x [expr {[string index $name end] eq "a" ? $xa : $xb}]
        put ${name}_$line $device $parameters $x [dict get $origin_y $name]
    }

    # Sources to the rails
    strip $left  $pdiff_lo $vdd_lo
    strip $left  [expr {$ndiff_hi - 1.0}] $rail_top
    strip [expr {$xb - 3 * $pitch / 2.0}] $pdiff_hi $vdd_lo
    strip [expr {$xb + $pitch / 2.0}]     $pdiff_hi $vdd_lo
    strip [expr {$xb - $strip_nf1}] $ndiff_lo $rail_top

    # Input: the two gate contacts of the first inverter, joined in li and
    # taken left to the input trunk
    island::rect li [expr {$xa - 0.085}] [expr {$ndiff_hi + $pad_gap}] [expr {$xa + 0.085}] $pad_hi
    island::rect li $xi $in_lo [expr {$xa + 0.085}] [expr {$in_lo + 0.2}]
    contact $xi [expr {$in_lo + 0.1}]
    landing $xi [expr {$in_lo + 0.1}]
    island::rect m2 [expr {$xi - $land / 2.0}] [expr {$in_lo + 0.1 - $land / 2.0}] [expr {$xi + $land / 2.0}] $height
    lappend pins [list $input metal2 [expr {$xi - $land / 2.0}] [expr {$height - 0.5}] [expr {$xi + $land / 2.0}] $height]

    # Inverter node: first drains in metal 1, across to a contact on the
    # li bar that joins the gate contacts of MPb and, through a li riser,
    # the one of MNb
    strip $right $ndiff_hi $pdiff_lo
    set xc [expr {$xb - 1.45}]
    island::rect m1 [expr {$right - $strip_half}] $node_lo [expr {$xc + 0.2}] [expr {$node_lo + 0.4}]
    contact $xc [expr {$node_lo + 0.2}]
    island::rect li [expr {$xc - 0.2}] [expr {$node_lo + 0.2}] [expr {$xc + 0.2}] $pad_hi
    island::rect li [expr {$xc - 0.2}] $pad_lo [expr {$xb + 3 * $pitch / 2.0 - 0.075}] $pad_hi
    island::rect li [expr {$xb - 0.085}] [expr {$ndiff_hi + $pad_gap}] [expr {$xb + 0.085}] $pad_hi
    island::rect poly [expr {$xb - 3 * $pitch / 2.0 + 0.075}] [expr {$pdiff_lo - $poly_end}] \
        [expr {$xb + 3 * $pitch / 2.0 - 0.075}] [expr {$pdiff_lo - $finger_end}]
    island::net ${line}_inv metal1 [expr {($right + $xc) / 2.0}] [expr {$node_lo + 0.2}]

    # Line: MPb's two drains down and MNb's up to a metal-1 bar, which
    # lands on the trunk down to the bottom edge
    strip [expr {$xb - $pitch / 2.0}]     $pdiff_lo [expr {$out_lo + 0.4}]
    strip [expr {$xb + 3 * $pitch / 2.0}] $pdiff_lo [expr {$out_lo + 0.4}]
    strip [expr {$xb + $strip_nf1}] $ndiff_hi [expr {$out_lo + 0.4}]
    island::rect m1 [expr {$xb - $pitch / 2.0 - $strip_half}] $out_lo $xl [expr {$out_lo + 0.4}]
    landing $xl [expr {$out_lo + 0.2}]
    island::rect m2 [expr {$xl - $land / 2.0}] 0 [expr {$xl + $land / 2.0}] [expr {$out_lo + 0.2 + $land / 2.0}]
    lappend pins [list $line metal2 [expr {$xl - $land / 2.0}] 0 [expr {$xl + $land / 2.0}] 0.5]

    incr index
}

# ---------------------------------------------------------------------------
# Rails, taps and well
# ---------------------------------------------------------------------------

island::rect m1 0 0 $width $rail_top
tap_row psd psc 0.3 $tap_lo [expr {$width - 0.3}] [expr {$tap_lo + 0.5}]
island::rect m1 0 $vdd_lo $width $vdd_hi
tap_row nsd nsc 0.3 $ntap_lo [expr {$width - 0.3}] [expr {$ntap_lo + 0.5}]
island::rect nwell 0 $well_lo $width $height

lappend pins [list vdd metal1 0 $vdd_lo 0.5 $vdd_hi]
lappend pins [list vss metal1 0 0 0.5 $rail_top]

# ---------------------------------------------------------------------------
# Ports in the order of the schematic
# ---------------------------------------------------------------------------

foreach port $ports {
    set entry [lsearch -inline -index 0 $pins $port]
    if {$entry eq {}} {
        error "no pin drawn for $port"
    }
    island::pin {*}$entry
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

drc on
island::drc_report
island::finish $cell
quit -noprompt
