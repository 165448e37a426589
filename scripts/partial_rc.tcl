# ---------------------------------------------------------------------------
# partial_rc.tcl
# Partial resistance extraction of the drawn cells
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/partial_rc.tcl LAYOUT_DIR WORK_DIR CELL...
#
# Magic's extresist stops with signal 11 on two things in these cells: a
# kit metal resistor (its devres line has no substrate field, so the reader
# takes the body length for a node name), and two port labels on one net.
# Every metal resistor body is therefore erased, which leaves exactly the
# metal that no netlist carries, and a probe label is put on the metal just
# outside each end of the body, so that every end becomes a node.

package require math::linearalgebra

namespace eval partial_rc {
    variable marker_metal {rmetal1 metal1 rmetal2 metal2 rmetal3 metal3 rm4 metal4 rmetal4 metal4 rm5 metal5}
    variable touching {
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
        metal5 {metal5 via4}
    }
    variable unit 0.005     ;# um per Magic internal unit at magscale 1 2
}

# ---------------------------------------------------------------------------
# Layout side
# ---------------------------------------------------------------------------

# Rects by type, marker rects, port labels and subcell boxes of a .mag file
proc partial_rc::read_mag {path} {
    variable marker_metal
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout"
    }

    set rects   {}
    set markers {}
    set ports   {}
    set uses    {}
    set type    {}
    set label   {}
    set use     {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        }
        if {[string match "magscale *" $line] && $line ne "magscale 1 2"} {
            error "$path: $line, where the probes assume magscale 1 2"
        }
        switch -regexp -matchvar match -- $line {
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                set box [lrange $match 1 4]
                if {[dict exists $marker_metal $type]} {
                    lappend markers [list $type [dict get $marker_metal $type] {*}$box]
                } else {
                    dict lappend rects $type $box
                }
            }
            {^[rf]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} {
                set label [list [lindex $match 6] [lindex $match 1] {*}[lrange $match 2 5]]
            }
            {^port \d+ } {
                lappend ports $label
            }
            {^use (\S+) +(\S+)} {
                set use [lrange $match 1 2]
            }
            {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                lappend use [lrange $match 1 6]
            }
            {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                lassign [lindex $use 2] a b c d e f
                lassign [lrange $match 1 4] x1 y1 x2 y2
                set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
                set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
                lappend uses [list [lindex $use 1] [lindex $use 0] [lindex $use 2] \
                    [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            }
        }
    }
    return [dict create lines $lines rects $rects markers $markers ports $ports uses $uses]
}

# One probe a side of a marker body that meets unmarked metal, one unit
# outside the body. extresist merges two breakpoints at one position along
# a tile, and the middle of an edge often meets the junction of the tile
# beyond, so the probe sits an eighth of the shared stretch off its middle.
proc partial_rc::probes {mag layout_dir} {
    variable unit
    variable touching
    set probes {}
    set index 0
    foreach marker [dict get $mag markers] {
        lassign $marker type metal mx1 my1 mx2 my2
        incr index
        set sides {}
        foreach neighbour [dict get $touching $metal] {
            if {![dict exists $mag rects $neighbour]} {
                continue
            }
            foreach box [dict get $mag rects $neighbour] {
                lassign $box x1 y1 x2 y2
                set span {}
                if {$x2 == $mx1 || $x1 == $mx2} {
                    set lo [expr {max($y1, $my1)}]
                    set hi [expr {min($y2, $my2)}]
                    set side [expr {$x2 == $mx1 ? "left" : "right"}]
                } elseif {$y2 == $my1 || $y1 == $my2} {
                    set lo [expr {max($x1, $mx1)}]
                    set hi [expr {min($x2, $mx2)}]
                    set side [expr {$y2 == $my1 ? "bottom" : "top"}]
                } else {
                    continue
                }
                if {$hi > $lo && (![dict exists $sides $side] || $hi - $lo > [lindex [dict get $sides $side] 1] - [lindex [dict get $sides $side] 0])} {
                    dict set sides $side [list $lo $hi]
                }
            }
        }
        dict for {side span} $sides {
            lassign $span lo hi
            set middle [expr {$lo + 5 * ($hi - $lo) / 8}]
            switch $side {
                left   {set x [expr {$mx1 - 1}]; set y $middle}
                right  {set x [expr {$mx2 + 1}]; set y $middle}
                bottom {set x $middle; set y [expr {$my1 - 1}]}
                top    {set x $middle; set y [expr {$my2 + 1}]}
            }
            set size [format "%.3fx%.3f" [expr {($mx2 - $mx1) * $unit}] [expr {($my2 - $my1) * $unit}]]
            lappend probes [list probe${index}_$side $metal $x $y end "$type $size ($index) $side end"]
        }
    }

    # One probe on the metal 1 over each poly contact head of every
    # res_high_po segment, off its middle for the same reason
    set count 0
    foreach use [dict get $mag uses] {
        lassign $use name cellname transform
        if {![string match *res_high_po* $cellname]} {
            continue
        }
        lassign $transform a b c d e f
        set path [file join $layout_dir $cellname.mag]
        if {![file exists $path]} {
            error "no $path for the heads of $name"
        }
        set sub [read_mag $path]
        if {![dict exists $sub rects xpolycontact]} {
            error "$path has no poly contact head"
        }
        foreach box [dict get $sub rects xpolycontact] {
            lassign $box x1 y1 x2 y2
            set x [expr {$x1 + 5 * ($x2 - $x1) / 8}]
            set y [expr {$y1 + 5 * ($y2 - $y1) / 8}]
            incr count
            lappend probes [list head$count metal1 [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}] head $name]
        }
    }
    return $probes
}

# The layout without marker bodies and with the probe labels
proc partial_rc::write_mag {mag probes path} {
    variable marker_metal
    set out {}
    set type {}
    set previous {}
    foreach line [dict get $mag lines] {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            if {[dict exists $marker_metal $type]} {
                continue
            }
            if {$previous eq "labels"} {
                foreach probe $probes {
                    lassign $probe name metal x y
                    lappend out "rlabel $metal $x $y $x $y 0 $name"
                }
            }
            set previous $type
            lappend out $line
            continue
        } elseif {[dict exists $marker_metal $type] && [string match "rect *" $line]} {
            continue
        }
        lappend out $line
    }
    if {[lsearch -exact $out "<< labels >>"] < 0} {
        error "$path: the layout has no labels section for the probes"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $out \n]
    close $handle
}

# ---------------------------------------------------------------------------
# Network side
# ---------------------------------------------------------------------------

# Nodes, resistors and devices of a .res.ext file
proc partial_rc::read_res_ext {path} {
    if {![file exists $path]} {
        error "no $path: extresist wrote no network"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set nodes     {}
    set resistors {}
    set devices   0
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [regexp {^(scale|killnode) } $line]} {
            continue
        }
        if {[regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) } $line -> name x y]} {
            dict set nodes $name [list $x $y]
        } elseif {[regexp {^resist "([^"]+)" "([^"]+)" ([-+0-9.eE]+)$} $line -> a b value]} {
            lappend resistors [list $a $b $value]
        } elseif {[regexp {^device \S+ \S+ -?\d+ -?\d+ } $line]} {
            incr devices
        } else {
            error "$path: line not understood: $line"
        }
    }
    if {[llength $resistors] == 0} {
        error "$path holds no resistor"
    }
    return [dict create nodes $nodes resistors $resistors devices $devices]
}

proc partial_rc::root {parents name} {
    while {[dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

# Connected groups of nodes, as a dict of node to group root
proc partial_rc::groups {resistors} {
    set parent {}
    foreach resistor $resistors {
        lassign $resistor a b
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set ra [root $parent $a]
        set rb [root $parent $b]
        if {$ra ne $rb} {
            dict set parent $ra $rb
        }
    }
    set group {}
    foreach node [dict keys $parent] {
        dict set group $node [root $parent $node]
    }
    return $group
}

# Conductances among the kept nodes after every other node is eliminated,
# lowest degree first to keep the fill small
proc partial_rc::reduce {resistors keep} {
    set graph {}
    foreach resistor $resistors {
        lassign $resistor a b value
        if {$a eq $b} {
            continue
        }
        set g [expr {1.0 / max($value, 1e-6)}]
        dict set graph $a $b [expr {[dict exists $graph $a $b] ? [dict get $graph $a $b] + $g : $g}]
        dict set graph $b $a [dict get $graph $a $b]
    }

    set inner [lmap node [dict keys $graph] {expr {$node in $keep ? [continue] : $node}}]
    while {[llength $inner] > 0} {
        set best [lindex $inner 0]
        foreach node $inner {
            if {[dict size [dict get $graph $node]] < [dict size [dict get $graph $best]]} {
                set best $node
            }
        }
        set inner [lsearch -all -inline -not -exact $inner $best]

        set links [dict get $graph $best]
        set total 0.0
        dict for {other g} $links {
            set total [expr {$total + $g}]
        }
        set others [dict keys $links]
        foreach i $others {
            dict unset graph $i $best
        }
        dict unset graph $best
        foreach i $others {
            foreach j $others {
                if {$i eq $j} {
                    continue
                }
                set g [expr {[dict get $links $i] * [dict get $links $j] / $total}]
                dict set graph $i $j [expr {[dict exists $graph $i $j] ? [dict get $graph $i $j] + $g : $g}]
            }
        }
    }
    return $graph
}

# Resistance between two nodes of a reduced network, by nodal analysis with
# 1 A into a and b held at 0 V
proc partial_rc::between {graph a b} {
    set names [lsearch -all -inline -not -exact [dict keys $graph] $b]
    set n [llength $names]
    set index {}
    foreach name $names {
        dict set index $name [dict size $index]
    }
    set matrix {}
    set currents {}
    foreach name $names {
        set row [lrepeat $n 0.0]
        set diagonal 0.0
        dict for {other g} [dict get $graph $name] {
            set diagonal [expr {$diagonal + $g}]
            if {$other ne $b} {
                set column [dict get $index $other]
                lset row $column [expr {[lindex $row $column] - $g}]
            }
        }
        set column [dict get $index $name]
        lset row $column [expr {[lindex $row $column] + $diagonal}]
        lappend matrix $row
        lappend currents [expr {$name eq $a ? 1.0 : 0.0}]
    }

    # A node cut off from b leaves the matrix singular, which tcllib's
    # elimination returns as an infinite or undefined voltage
    if {[catch {math::linearalgebra::solvePGauss $matrix $currents} voltage]} {
        error "$a and $b are not connected"
    }
    foreach value $voltage {
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "$a and $b are not connected"
        }
    }
    return [lindex $voltage [dict get $index $a]]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Net name of a group: its plain labels, else the prefix of its node names
proc partial_rc::net_name {group root nodes} {
    set labels {}
    set prefix {}
    dict for {node top} $group {
        if {$top ne $root || [regexp {^(probe|head)\d} $node]} {
            continue
        }
        if {[string first . $node] < 0 && [dict exists $nodes $node]} {
            lappend labels $node
        } elseif {$prefix eq "" && [regexp {^([^.]+)\.[nt]\d+$} $node -> stem] && ![regexp {^(probe|head)\d} $stem]} {
            set prefix $stem
        }
    }
    if {[llength $labels] > 0} {
        return [join [lsort -unique $labels] /]
    }
    return $prefix
}

# Marker ends and ports on each net, the heads of every res_high_po group,
# and the resistance between them; returns the rows it prints
proc partial_rc::figures {cell mag probes network} {
    variable unit
    set nodes     [dict get $network nodes]
    set resistors [dict get $network resistors]
    set group     [groups $resistors]

    # Probes and ports found in the network
    set ends  {}
    set heads {}
    foreach probe $probes {
        lassign $probe name metal x y kind text
        if {![dict exists $group $name]} {
            puts [format "%s: %s (%s) on %s at %.3f %.3f um is no node of the network" \
                $cell $name $text $metal [expr {$x * $unit}] [expr {$y * $unit}]]
            continue
        }
        if {$kind eq "end"} {
            dict set ends $name $text
        } else {
            dict set heads $name $text
        }
    }
    foreach port [dict get $mag ports] {
        set name [lindex $port 0]
        if {[dict exists $group $name]} {
            dict set ends $name "port $name"
        }
    }

    set rows {}
    set roots [lsort -unique [lmap name [concat [dict keys $ends] [dict keys $heads]] {dict get $group $name}]]
    foreach root $roots {
        set net      [net_name $group $root $nodes]
        set local    [lmap resistor $resistors {expr {[dict get $group [lindex $resistor 0]] eq $root ? $resistor : [continue]}}]
        set anchors  [lmap name [dict keys $ends] {expr {[dict get $group $name] eq $root ? $name : [continue]}}]
        set owners   {}
        dict for {name owner} $heads {
            if {[dict get $group $name] eq $root} {
                dict lappend owners $owner $name
            }
        }
        set graph [reduce $local [concat $anchors {*}[dict values $owners]]]

        # Marker ends and ports, pair by pair
        for {set i 0} {$i < [llength $anchors]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $anchors]} {incr j} {
                set a [lindex $anchors $i]
                set b [lindex $anchors $j]
                lappend rows [list $cell $net pair [dict get $ends $a] [dict get $ends $b] [between $graph $a $b]]
            }
        }

        # Every head to its nearest marker end or port, best and worst of a group
        if {[llength $anchors] == 0} {
            continue
        }
        dict for {owner names} $owners {
            set figures {}
            foreach name $names {
                set nearest {}
                foreach anchor $anchors {
                    set value [between $graph $name $anchor]
                    if {$nearest eq "" || $value < [lindex $nearest 1]} {
                        set nearest [list $anchor $value]
                    }
                }
                lappend figures $nearest
            }
            lassign [spread $figures] best worst
            lappend rows [list $cell $net heads "$owner, [llength $names] heads" \
                [dict get $ends [lindex $worst 0]] [lindex $best 1] [lindex $worst 1]]
        }
    }
    return $rows
}

# Lowest and highest of a list of {name value} pairs
proc partial_rc::spread {figures} {
    if {[llength $figures] == 0} {
        error "no figure to compare"
    }
    set best  [lindex $figures 0]
    set worst [lindex $figures 0]
    foreach figure $figures {
        if {[lindex $figure 1] < [lindex $best 1]} {
            set best $figure
        }
        if {[lindex $figure 1] > [lindex $worst 1]} {
            set worst $figure
        }
    }
    return [list $best $worst]
}

# ---------------------------------------------------------------------------
# Extraction run
# ---------------------------------------------------------------------------

proc partial_rc::extract {layout_dir work_dir cell} {
    set folder [file normalize [file join $work_dir $cell]]
    file delete -force $folder
    file mkdir $folder

    set mag [read_mag [file join $layout_dir $cell.mag]]
    if {[llength [dict get $mag markers]] == 0} {
        error "$cell has no metal resistor marker"
    }
    set probes [probes $mag $layout_dir]
    write_mag $mag $probes [file join $folder $cell.mag]

    set script [file join $folder extract.tcl]
    set handle [open $script w]
    puts $handle "addpath [file normalize $layout_dir]
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract path $folder
extract all
extresist simplify off
extresist all
puts \"partial_rc finished\"
quit -noprompt"
    close $handle

    # Magic's search path finds the edited top cell in the run folder first
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [file join $folder magic.log]
    set status [catch {
        exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rcfile' '$script' </dev/null >'$log' 2>&1"
    } message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status != 0 || ![string match "*partial_rc finished*" $text]} {
        error "$cell: Magic stopped before extresist finished ($message), see $log"
    }
    return [list $mag $probes [read_res_ext [file join $folder ${cell}_flat.res.ext]]]
}

proc partial_rc::main {layout_dir work_dir cells} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set all {}
    foreach cell $cells {
        lassign [extract $layout_dir $work_dir $cell] mag probes network
        puts [format "%s: %d nodes, %d resistors, %d probes" $cell \
            [dict size [dict get $network nodes]] [llength [dict get $network resistors]] [llength $probes]]
        set rows [figures $cell $mag $probes $network]
        lappend all {*}$rows

        puts [format "%-12s %-22s %-5s %-34s %-34s %9s %9s" cell net kind from to "R (ohm)" worst]
        foreach row $rows {
            lassign $row name net kind from to value worst
            if {$worst ne ""} {
                set worst [format %.4f $worst]
            }
            puts [format "%-12s %-22s %-5s %-34s %-34s %9.4f %9s" $name $net $kind $from $to $value $worst]
        }
        puts ""
    }
    return $all
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/partial_rc.tcl LAYOUT_DIR WORK_DIR CELL..."
        exit 2
    }
    if {[catch {partial_rc::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "partial_rc: $message"
        exit 1
    }
}
