# ---------------------------------------------------------------------------
# merge_fingers.tcl
# Merges the extracted fingers of each switch
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/merge_fingers.tcl IN OUT
# Magic extracts one MOSFET a finger. Fingers that share gate, body, model,
# length and the pair of diffusion nets are written back as one device with
# the summed width and junction geometry and nf set to their count.
#
# Magic also extracts both island junctions as linear capacitors (pwN to
# dnwN, dnwN to vss), while crustep_rf models them with the kit's pw2dn and
# ps2dn diodes. Those capacitors are dropped, so each junction is counted
# once, and listed as comments at the head of the output. Every other
# capacitor is copied unchanged. An island whose pwN and dnwN are ports of
# the subcircuit must have both capacitors, or the merge fails.

namespace eval fingers {}

# Continuation lines joined
proc fingers::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc fingers::is_mosfet {line} {
    regexp -nocase {^[xm]\S*\s.*\msky130_fd_pr__[np]fet_\S+} $line
}

proc fingers::number {value line} {
    if {![string is double -strict $value]} {
        error "not a number: '$value' in: $line"
    }
    return $value
}

# Name, nets, model and parameters of a device line
proc fingers::parse {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "MOSFET line with too few fields: $line"
    }
    lassign $words name drain gate source body model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' in: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "MOSFET line without $key: $line"
        }
        fingers::number [dict get $parameters $key] $line
    }
    return [list $name $drain $gate $source $body $model $parameters]
}

proc fingers::merge {text} {
    set lines [fingers::logical_lines $text]
    if {![regexp -line -nocase {^\.subckt\s} $text]} {
        error "no .subckt in the netlist"
    }

    # Group the fingers
    set order {}
    set groups [dict create]
    set output {}
    foreach line $lines {
        if {![fingers::is_mosfet $line]} {
            lappend output [list line $line]
            continue
        }
        lassign [fingers::parse $line] name drain gate source body model parameters
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $body [dict get $parameters l] {*}$pair]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name $drain $gate $source $body $model $parameters 0]
            lappend output [list device $key]
        }
        set group [dict get $groups $key]
        set sums [lindex $group 6]
        set count [expr {[lindex $group 7] + ([dict exists $parameters nf] ? [dict get $parameters nf] : 1)}]
        if {[lindex $group 7] > 0} {
            foreach field {w ad as pd ps} {
                if {[dict exists $parameters $field]} {
                    set value [fingers::number [dict get $parameters $field] $line]
                    dict set sums $field [expr {[dict get $sums $field] + $value}]
                }
            }
        }
        lset group 6 $sums
        lset group 7 $count
        dict set groups $key $group
    }

    # Written back in the order first seen
    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign [dict get $groups $value] name drain gate source body model parameters count
        dict set parameters nf $count
        set words [list $name $drain $gate $source $body $model]
        dict for {key number} $parameters {
            if {$key in {w ad as pd ps} && [string is double -strict $number]} {
                set number [format %.6g $number]
            }
            lappend words $key=$number
        }
        lappend result [join $words]
    }
    return [join $result \n]
}

# Junction that a capacitor line spans, as pw-dnw or dnw-vss with its
# island number, or an empty list for any other line. SPICE names are
# case-insensitive, so C and c lines and upper-case nets count alike.
proc fingers::island_junction {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {![string match c* [lindex $words 0]] || [llength $words] < 4} {
        return {}
    }
    lassign [lsort [lrange $words 1 2]] first second
    if {![regexp {^dnw([0-9]+)$} $first -> island]} {
        return {}
    }
    if {$second eq "pw$island"} {
        return [list pw-dnw $island]
    }
    if {$second eq "vss"} {
        return [list dnw-vss $island]
    }
    return {}
}

# Island numbers N of a .subckt with both pwN and dnwN among its ports
proc fingers::island_ports {lines} {
    set islands {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne ".subckt"} {
            continue
        }
        set ports [lrange $words 2 end]
        foreach port $ports {
            if {[regexp {^pw([0-9]+)$} $port -> island] && "dnw$island" in $ports} {
                lappend islands $island
            }
        }
    }
    return [lsort -integer -unique $islands]
}

proc fingers::capacitance {value line} {
    set number [regsub -nocase {[fpnu]$} $value ""]
    if {![string is double -strict $number] || $number < 0} {
        error "not a capacitance: '$value' in: $line"
    }
    return $value
}

# Island junction capacitors out; returns the text and the dropped lines.
# Every island on the ports must lose both junctions, because a netlist that
# names its islands otherwise would keep the double count unseen.
proc fingers::drop_junctions {text} {
    set lines [fingers::logical_lines $text]
    set kept {}
    set dropped {}
    set found {}
    foreach line $lines {
        set junction [fingers::island_junction $line]
        if {$junction eq ""} {
            lappend kept $line
            continue
        }
        fingers::capacitance [lindex [regexp -all -inline {\S+} $line] 3] $line
        lappend dropped $line
        dict set found $junction 1
    }

    foreach island [fingers::island_ports $lines] {
        foreach kind {pw-dnw dnw-vss} {
            if {![dict exists $found [list $kind $island]]} {
                error "island $island has no $kind capacitor"
            }
        }
    }
    return [list [join $kept \n] $dropped]
}

proc fingers::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN OUT"
        exit 2
    }
    lassign $arguments input output
    if {![file readable $input]} {
        puts stderr "merge_fingers: cannot read $input"
        exit 1
    }
    set handle [open $input]
    set text [read $handle]
    close $handle
    if {[catch {fingers::drop_junctions [fingers::merge $text]} result]} {
        puts stderr "merge_fingers: $input: $result"
        exit 1
    }
    lassign $result merged dropped
    set handle [open $output w]
    puts $handle "* fingers merged by scripts/merge_fingers.tcl from $input"
    puts $handle "* island junction capacitors dropped, modelled by the kit's diodes:"
    foreach line $dropped {
        puts $handle "*   $line"
    }
    puts $handle $merged
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    fingers::main $argv
}
