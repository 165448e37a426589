# ---------------------------------------------------------------------------
# rf_core.tcl
# Layout of the attenuator cascade and its node bias
# ---------------------------------------------------------------------------

set cell rf_core
set root [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root build layout]
source [file join $root layout island.tcl]

# Old outputs go first, so that a failed run leaves none that make could
# take for current.
file delete -force [file join $library $cell.mag] [file join $library $cell.gds]

# Cells in signal order with their RF nodes and control bit
set cascade {
    cell_6db     rfin  n1     3
    cell_3db     n1    n2     2
    cell_1p5db   n2    n3     1
    cell_0p75db  n3    rfout  0
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The slot between two cells is set by the vss strap of its bias resistor,
# which must keep 0.28 um from the wide metal of the cells' rails
# (met1.3b, met2.3b).

set slot      1.2     ;# node between two cells, holding its bias resistor
set end_slot  1.6     ;# the same at either end, 0.48 um off the ring's tap
set dnw_space 6.3     ;# dnwell.3, deep n-well to deep n-well
set rb_l      2.74    ;# res_xhigh_po_0p35, 20 kohm
set rb_rise   3.0     ;# resistor top above the line's lower edge
set strap_w   0.6
set ring_w    1.0
set rail_h    3.0
set bus_w     1.0
set land      0.8     ;# via landing, wider than a narrow pin so that it keeps its cuts
set overlap   0.3     ;# plain metal laid into a cell's rail or pin
set clear     0.5     ;# top-cell vias kept off the cells

proc grid {value} {
    return [expr {round($value / 0.01) * 0.01}]
}

# Substrate tap on vss up to li, and its metal-1 cover
proc tap {x1 y1 x2 y2} {
    island::rect psd $x1 $y1 $x2 $y2
    island::rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    island::rect li  [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc tap_metal {x1 y1 x2 y2} {
    island::rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    island::rect m1   $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------
# Cell outlines and ports, read from build/layout
# ---------------------------------------------------------------------------
# Each cell is loaded as the edit cell on its own, so that findlabel and
# the box give its ports in its own coordinates.

addpath $library
units microns
drc off

# Port names of the edit cell, with the box of each
proc port_boxes {} {
    select top cell
    set boxes [dict create]
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        findlabel $name
        dict set boxes $name [island::round [box values]]
        set next [port $index next]
        if {$next == $index} {
            break
        }
        set index $next
    }
    return $boxes
}

set shapes [dict create]
foreach {name node_in node_out bit} $cascade {
    load $name -silent
    select top cell
    set bounds [island::round [box values]]
    set ports [port_boxes]
    foreach port {in out se sh vdd vss pw1 dnw1} {
        if {![dict exists $ports $port]} {
            error "$name has no port $port"
        }
    }
    set islands 0
    while {[dict exists $ports pw[expr {$islands + 1}]]} {
        incr islands
    }
    select top cell
    select area dnwell
    set dnw [island::round [select bbox]]
    select clear
    dict set shapes $name [dict create bounds $bounds ports $ports islands $islands dnwell $dnw]
}

cellname rename (UNNAMED) $cell
load $cell -silent
drc off

# ---------------------------------------------------------------------------
# Cells on the line
# ---------------------------------------------------------------------------
# Neighbours leave one slot for the node's bias resistor, or more where
# their deep n-well islands would come closer than dnwell.3.

set x [expr {$ring_w + $end_slot}]
set previous {}
set offsets [dict create]
foreach {name node_in node_out bit} $cascade {
    set shape [dict get $shapes $name]
    lassign [dict get $shape bounds] cx1 cy1 cx2 cy2
    lassign [dict get $shape dnwell] wx1 wy1 wx2 wy2
    if {$previous ne {}} {
        set room [expr {$dnw_space - $reach - ($wx1 - $cx1)}]
        set x [grid [expr {$x + max($slot, $room)}]]
    }
    set dx [expr {$x - $cx1}]
    box [island::fmt $x]um [island::fmt $cy1]um [island::fmt $x]um [island::fmt $cy1]um
    getcell $name
    identify X[string range $name 5 end]
    dict set offsets $name $dx
    set reach [expr {$cx2 - $wx2}]
    set x [expr {$x + $cx2 - $cx1}]
    set previous $name
}
set width [expr {$x + $end_slot + $ring_w}]

# Port box of a placed cell in top-cell coordinates
proc port_at {name port} {
    global shapes offsets
    lassign [dict get $shapes $name ports $port] x1 y1 x2 y2
    set dx [dict get $offsets $name]
    return [island::round [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]]
}

proc cell_box {name} {
    global shapes offsets
    lassign [dict get $shapes $name bounds] x1 y1 x2 y2
    set dx [dict get $offsets $name]
    return [island::round [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]]
}

set names [dict keys $shapes]
set y_low  [tcl::mathfunc::min {*}[lmap name $names {lindex [cell_box $name] 1}]]
set y_high [tcl::mathfunc::max {*}[lmap name $names {lindex [cell_box $name] 3}]]

set y_rail   $y_low
set y_bottom [expr {$y_rail - $rail_h}]
set y_bus    [expr {$y_high + 1.0}]
set y_ring   [expr {$y_bus + $bus_w + 1.0}]
set y_top    [expr {$y_ring + $ring_w}]

# ---------------------------------------------------------------------------
# RF line and node bias
# ---------------------------------------------------------------------------
# Each node is the metal-4 line across its slot, with its bias resistor
# hanging below the line and a vss strap down to the rail.

set nodes {}
set previous {}
foreach {name node_in node_out bit} $cascade {
    lappend nodes [list $node_in $previous $name]
    set previous $name
}
lappend nodes [list $node_out $previous {}]

set pins {}
foreach entry $nodes {
    lassign $entry node left right
    if {$left eq {}} {
        set x1 0.0
        lassign [port_at $right in] -> ly1 x2 ly2
        set ry1 $ly1
        set ry2 $ly2
    } elseif {$right eq {}} {
        lassign [port_at $left out] x1 ly1 -> ly2
        set x2 $width
        set ry1 $ly1
        set ry2 $ly2
    } else {
        lassign [port_at $left out] x1 ly1 -> ly2
        lassign [port_at $right in] -> ry1 x2 ry2
    }
    set y1 [expr {min($ly1, $ry1)}]
    set y2 [expr {max($ly2, $ry2)}]
    island::rect m4 $x1 $y1 $x2 $y2

    # Slot between the neighbours' outlines, or between a cell and the ring
    set sx1 [expr {$left eq {} ? $ring_w : [lindex [cell_box $left] 2]}]
    set sx2 [expr {$right eq {} ? $width - $ring_w : [lindex [cell_box $right] 0]}]
    set xc [grid [expr {($sx1 + $sx2) / 2.0}]]

    set top [expr {$y1 + $rb_rise}]
    lassign [island::xhigh RB_$node $rb_l $xc $top] -> r_bottom -> r_top
    island::stack [expr {$xc - 0.3}] [expr {$r_top - 1.4}] [expr {$xc + 0.3}] [expr {$r_top - 0.8}] 1 4
    island::stack [expr {$xc - $strap_w / 2.0}] [expr {$y_rail - $clear}] \
        [expr {$xc + $strap_w / 2.0}] [expr {$r_bottom + 1.5}] 1 2

    if {$left eq {}} {
        lappend pins [list $node metal4 0 $y1 0.5 $y2]
    } elseif {$right eq {}} {
        lappend pins [list $node metal4 [expr {$width - 0.5}] $y1 $width $y2]
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        lappend pins [list $node metal4 [expr {$xc - 0.25}] [expr {$yc - 0.25}] [expr {$xc + 0.25}] [expr {$yc + 0.25}]]
    }
}

# ---------------------------------------------------------------------------
# Gate lines and vdd to the top edge
# ---------------------------------------------------------------------------

set vdd_x {}
foreach {name node_in node_out bit} $cascade {
    foreach line {sh se} {
        lassign [port_at $name $line] x1 y1 x2 y2
        island::rect m2 $x1 $y1 $x2 $y_top
        lappend pins [list $line$bit metal2 $x1 [expr {$y_top - 0.5}] $x2 $y_top]
    }
    lassign [port_at $name vdd] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    island::rect m2 $x1 $y1 $x2 [expr {$y_bus + $bus_w}]
    island::stack [expr {$xc - $land / 2.0}] $y_bus [expr {$xc + $land / 2.0}] [expr {$y_bus + $bus_w}] 2 3
    lappend vdd_x [list $x1 $x2]
}
lassign [lindex $vdd_x end] x1 x2
set bus_end [expr {($x1 + $x2 + $land) / 2.0}]
lassign [lindex $vdd_x 0] x1 x2
island::rect m3 [expr {($x1 + $x2 - $land) / 2.0}] $y_bus $bus_end [expr {$y_bus + $bus_w}]
island::rect m2 $x1 $y_bus $x2 $y_top
lappend pins [list vdd metal2 $x1 [expr {$y_top - 0.5}] $x2 $y_top]

# ---------------------------------------------------------------------------
# Rail, cell returns and tap ring
# ---------------------------------------------------------------------------
# Vias stay clear of the cells' own rails, so that the cuts of the two
# levels never meet; plain metal 1 and 2 overlap each rail instead.

tap 0 $y_bottom $width [expr {$y_rail - $clear}]
tap_metal 0 $y_bottom $width [expr {$y_rail - $clear}]
island::stack 0 $y_bottom $width [expr {$y_rail - $clear}] 1 2
foreach name $names {
    lassign [cell_box $name] x1 y1 x2 y2
    island::rect m1 $x1 [expr {$y_rail - $clear - 0.1}] $x2 [expr {$y1 + $overlap}]
    island::rect m2 $x1 [expr {$y_rail - $clear - 0.1}] $x2 [expr {$y1 + $overlap}]
}
lappend pins [list vss metal2 0 $y_bottom $width [expr {$y_bottom + 0.5}]]

# Metal 1 of the ring stops short of the RF line, where only li crosses.
lassign [port_at [lindex $names 0] in] -> line_lo -> line_hi
set gap_lo [expr {$line_lo - 1.5}]
set gap_hi [expr {$line_hi + 1.5}]
tap 0 $y_ring $width $y_top
tap_metal 0 $y_ring $width $y_top
foreach x1 [list 0 [expr {$width - $ring_w}]] {
    set x2 [expr {$x1 + $ring_w}]
    tap $x1 $y_bottom $x2 $y_top
    tap_metal $x1 $y_bottom $x2 $gap_lo
    tap_metal $x1 $gap_hi $x2 $y_top
}

# ---------------------------------------------------------------------------
# Island ports
# ---------------------------------------------------------------------------
# Each cell's pwN and dnwN labels stay, and the top cell names the same
# metal after its own island count. A patch of metal 1 under each label
# ties it to the cell's tap in Magic's hierarchical extraction too, which
# leaves a label over a subcell's paint unconnected.

set index 0
foreach name $names {
    for {set k 1} {$k <= [dict get $shapes $name islands]} {incr k} {
        incr index
        foreach well {pw dnw} {
            lassign [port_at $name $well$k] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2.0}]
            island::rect m1 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
            lappend pins [list $well$index metal1 $x1 $y1 $x2 $y2]
        }
    }
}

# ---------------------------------------------------------------------------
# Ports in the order of spice/rf_core.spice
# ---------------------------------------------------------------------------
# The order is read from the .subckt line, and a drawn label that is no
# port there (an inner node) stays a plain label.

proc subckt_ports {file name} {
    set channel [open $file]
    set lines [split [read $channel] "\n"]
    close $channel
    set ports {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            lappend ports {*}[lrange $words 2 end]
        } elseif {$inside && [lindex $words 0] eq "+"} {
            lappend ports {*}[lrange $words 1 end]
        } elseif {$inside} {
            break
        }
    }
    return $ports
}

set order [subckt_ports [file join $root spice rf_core.spice] $cell]
foreach port $order {
    set entry [lsearch -inline -index 0 $pins $port]
    if {$entry eq {}} {
        error "no pin drawn for $port"
    }
    island::pin {*}$entry
}
foreach entry $pins {
    lassign $entry name layer x1 y1 x2 y2
    if {$name ni $order} {
        island::net $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
# Only rf_core and its resistor are written, because the cells belong to
# their own scripts.

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "%s size %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
foreach entry $nodes {
    lassign $entry node left right
    puts [format "node %-5s resistor %s" $node [instance list celldef RB_$node]]
}

# DRC left on, so an undersized via shows in the log
drc on
island::drc_report

set resistor [instance list celldef RB_rfin]
cellname filepath $cell $library
cellname filepath $resistor $library
writeall force $cell $resistor
gds write [file join $library $cell.gds]
for {set entry 1} {$entry <= [feedback count]} {incr entry} {
    feedback find $entry
    puts "feedback: [feedback why]"
}
quit -noprompt
