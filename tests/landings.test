# ---------------------------------------------------------------------------
# landings.test
# Via cuts of the bridged-T step-resistor landings
# ---------------------------------------------------------------------------
# The bridged-T layout scripts print the cuts of every via level of every
# landing of a step resistor, and of every change of the RF line from metal
# 4 to metal 5. Run make layout first; a missing log fails.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]

namespace eval landings {
    variable least_landing 4    ;# cuts of every via level of a landing
    variable least_port    6    ;# via4 cuts of a port change

    # Landings and port changes that each cell must report
    variable expected {
        cell_6db {landings {{RA1 in} {RB in} {RB out} {RA2 out} {RS t} {RS a}} ports {in out}}
        cell_3db {landings {{RA1 in} {RB in} {RA2 out} {RB out} {RS t} {RS a}} ports {in}}
    }
}

proc landings::read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Landing and port lines of a layout log as a dict:
#   landings  {resistor node} -> {cover {via1 N via2 N ...}}
#   ports     node -> via4 cuts
# Other lines are skipped. A landing or port line that does not parse, a gap
# in the via levels or a line given twice is an error.
proc landings::parse {text} {
    set landings [dict create]
    set ports    [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^landing\M} $line]} {
            if {![regexp {^landing (R[A-Z0-9]+) ([a-z][a-z0-9_]*) (full|part)((?: via[1-4] [0-9]+)+)$} \
                      $line -> resistor node cover levels]} {
                error "garbled landing line: '$line'"
            }
            set cuts [dict create]
            set level 0
            foreach {via count} $levels {
                incr level
                if {$via ne "via$level"} {
                    error "via levels out of order: '$line'"
                }
                dict set cuts $via [scan $count %d]
            }
            set key [list $resistor $node]
            if {[dict exists $landings $key]} {
                error "landing $key given twice"
            }
            dict set landings $key [list $cover $cuts]
        } elseif {[regexp {^port\M} $line]} {
            if {![regexp {^port ([a-z][a-z0-9_]*) via4 ([0-9]+)$} $line -> node count]} {
                error "garbled port line: '$line'"
            }
            if {[dict exists $ports $node]} {
                error "port $node given twice"
            }
            dict set ports $node [scan $count %d]
        }
    }
    return [dict create landings $landings ports $ports]
}

# Faults of a parsed log against the expected landings and ports, one
# string each. A landing that stops at metal 4 must cover its whole strap.
proc landings::faults {parsed expected} {
    variable least_landing
    variable least_port
    set faults {}
    set landings [dict get $parsed landings]
    set ports    [dict get $parsed ports]

    foreach key [dict get $expected landings] {
        if {![dict exists $landings $key]} {
            lappend faults "no landing line for $key"
            continue
        }
        lassign [dict get $landings $key] cover cuts
        dict for {via count} $cuts {
            if {$count < $least_landing} {
                lappend faults "$key: $count $via cuts, fewer than $least_landing"
            }
        }
        if {![dict exists $cuts via4] && $cover ne "full"} {
            lappend faults "$key: stops at metal 4 on part of its strap"
        }
    }
    foreach key [dict keys $landings] {
        if {$key ni [dict get $expected landings]} {
            lappend faults "unexpected landing $key"
        }
    }

    foreach node [dict get $expected ports] {
        if {![dict exists $ports $node]} {
            lappend faults "no port line for $node"
        } elseif {[dict get $ports $node] < $least_port} {
            lappend faults "port $node: [dict get $ports $node] via4 cuts, fewer than $least_port"
        }
    }
    return $faults
}

proc landings::check_file {path cell} {
    variable expected
    return [faults [parse [read_log $path]] [dict get $expected $cell]]
}

proc case {name} {
    file join $::cases $name
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

test landings-1.1 {landing and port lines parse to their counts, other lines skipped} -body {
    set parsed [landings::parse [landings::read_log [case landings_6db.txt]]]
    list [dict get $parsed landings {RA1 in}] [dict get $parsed landings {RB in}] \
         [dict get $parsed ports] [dict size [dict get $parsed landings]]
} -result {{full {via1 216 via2 132 via3 129 via4 11}} {full {via1 140 via2 84 via3 84}} {in 6 out 6} 6}

test landings-1.2 {a garbled count is an error} -body {
    landings::parse [landings::read_log [case landings_garbled.txt]]
} -returnCodes error -result {garbled landing line: 'landing RB out full via1 140 via2 84 via3 8a4 via4 7'}

test landings-1.3 {a gap in the via levels is an error} -body {
    landings::parse "landing RS a full via1 216 via3 129 via4 11"
} -returnCodes error -result {via levels out of order: 'landing RS a full via1 216 via3 129 via4 11'}

test landings-1.4 {a port line with no count is an error} -body {
    landings::parse "port in via4"
} -returnCodes error -result {garbled port line: 'port in via4'}

test landings-1.5 {a landing given twice is an error} -body {
    landings::parse "landing RS t full via1 216 via2 132 via3 129\nlanding RS t full via1 16 via2 9 via3 9"
} -returnCodes error -result {landing RS t given twice}

test landings-1.6 {a missing log is an error} -body {
    landings::read_log [case no_such.txt]
} -returnCodes error -match glob -result {couldn't open*}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test landings-2.1 {a clean log has no fault} -body {
    landings::check_file [case landings_6db.txt] cell_6db
} -result {}

test landings-2.2 {a single via4 cut and a port of two cuts are caught} -body {
    landings::check_file [case landings_single_cut.txt] cell_6db
} -result {{RB out: 1 via4 cuts, fewer than 4} {port in: 2 via4 cuts, fewer than 6}}

test landings-2.3 {three via4 cuts fail in either place in the log} -body {
    set first [landings::faults [landings::parse "landing RA1 in full via1 216 via2 132 via3 129 via4 3\nlanding RA2 out full via1 216 via2 132 via3 129 via4 11"] \
                   {landings {{RA1 in} {RA2 out}} ports {}}]
    set last  [landings::faults [landings::parse "landing RA2 out full via1 216 via2 132 via3 129 via4 11\nlanding RA1 in full via1 216 via2 132 via3 129 via4 3"] \
                   {landings {{RA1 in} {RA2 out}} ports {}}]
    list $first $last
} -result {{{RA1 in: 3 via4 cuts, fewer than 4}} {{RA1 in: 3 via4 cuts, fewer than 4}}}

test landings-2.4 {a landing that stops at metal 4 on part of its strap fails} -body {
    landings::faults [landings::parse "landing RS t part via1 16 via2 9 via3 9"] {landings {{RS t}} ports {}}
} -result {{RS t: stops at metal 4 on part of its strap}}

test landings-2.5 {a missing landing or port line fails} -body {
    landings::faults [landings::parse "landing RS t full via1 216 via2 132 via3 129"] \
        {landings {{RS t} {RS a}} ports {in}}
} -result {{no landing line for RS a} {no port line for in}}

test landings-2.6 {a landing of another resistor than the expected ones fails} -body {
    landings::faults [landings::parse "landing RS t full via1 216 via2 132 via3 129\nlanding RX in full via1 16 via2 9 via3 9 via4 4"] \
        {landings {{RS t}} ports {}}
} -result {{unexpected landing RX in}}

# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------

test landings-3.1 {every landing and port change of cell_6db as drawn} -body {
    landings::check_file [file join $root build layout cell_6db.log] cell_6db
} -result {}

test landings-3.2 {every landing and port change of cell_3db as drawn} -body {
    landings::check_file [file join $root build layout cell_3db.log] cell_3db
} -result {}

cleanupTests
