# ---------------------------------------------------------------------------
# islands.test
# Drawn island junctions against crustep_rf
# ---------------------------------------------------------------------------
# The layout scripts print one line for each island they draw. Run make
# layout first; a missing log fails.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Cells in signal order, with the core's number of their first island
set cells {cell_6db 1 cell_3db 5 cell_1p5db 8 cell_0p75db 11}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Drawn figures by core island number: {pw_area pw_perim dn_area dn_perim}
proc drawn {} {
    global root cells
    set figures [dict create]
    foreach {cell first} $cells {
        set log [file join $root build layout $cell.log]
        set count 0
        foreach line [split [read_file $log] \n] {
            if {![regexp {^island (\S+) pw(\d+) pw2dn_area=(\S+) pw2dn_perim=(\S+) ps2dn_area=(\S+) ps2dn_perim=(\S+)$} \
                      $line -> name local pa pp da dp]} {
                continue
            }
            if {$name ne $cell} {
                error "$log names island of $name"
            }
            dict set figures [expr {$first + $local - 1}] [list $pa $pp $da $dp]
            incr count
        }
        if {$count == 0} {
            error "$log has no island lines"
        }
    }
    return $figures
}

# Written figures by island number, from the diode lines of crustep_rf
proc written {} {
    global root
    set figures [dict create]
    foreach line [split [read_file [file join $root spice crustep_rf.spice]] \n] {
        if {[regexp {^XD(pw|dn)(\d+)\s.*\marea=(\S+)\s+perim=(\S+)} $line -> kind island area perimeter]} {
            dict set figures $island $kind [list $area $perimeter]
        }
    }
    set result [dict create]
    dict for {island both} $figures {
        dict set result $island [concat [dict get $both pw] [dict get $both dn]]
    }
    return $result
}

test islands-1.1 {every drawn island has its diodes in crustep_rf} -body {
    list [lsort -integer [dict keys [drawn]]] [lsort -integer [dict keys [written]]]
} -result {{1 2 3 4 5 6 7 8 9 10 11 12 13} {1 2 3 4 5 6 7 8 9 10 11 12 13}}

test islands-1.2 {diode areas and perimeters are the drawn ones} -body {
    set drawn [drawn]
    set written [written]
    set differences {}
    for {set island 1} {$island <= 13} {incr island} {
        foreach label {pw2dn_area pw2dn_perim ps2dn_area ps2dn_perim} \
                a [dict get $drawn $island] b [dict get $written $island] {
            if {abs($a - $b) > 0.01} {
                lappend differences "island $island $label drawn $a written $b"
            }
        }
    }
    set differences
} -result {}

cleanupTests
