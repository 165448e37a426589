# ---------------------------------------------------------------------------
# fingers.test
# Tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts merge_fingers.tcl]
source $script

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^[XR]}
}

test fingers-1.1 {parallel fingers in either orientation become one device} -body {
    lindex [devices [fingers::merge [read_case fingers.spice]]] 0
} -result {X0 out g s pw sky130_fd_pr__nfet_01v8 ad=2.15 pd=13.66 as=1.9 ps=12.66 w=13 l=0.15 nf=3}

test fingers-1.2 {a finger on another net pair or length stays apart} -body {
    lrange [devices [fingers::merge [read_case fingers.spice]]] 1 end
} -result {{X3 s g in pw sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.15 nf=1} {X4 s g in pw sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=0.3 nf=1} {R5 in out sky130_fd_pr__res_generic_m4 w=10 l=6}}

test fingers-1.3 {capacitors and the subcircuit lines pass unchanged} -body {
    set merged [split [fingers::merge [read_case fingers.spice]] \n]
    list [lsearch -inline $merged {C0 *}] [lsearch -inline $merged {.subckt *}] \
         [lsearch -inline $merged {.ends *}]
} -result {{C0 s vss 1.5e-15} {.subckt cell in out g pw vss} {.ends cell}}

test fingers-2.1 {a width that is no number is an error} -body {
    fingers::merge [read_case fingers_garbled.spice]
} -returnCodes error -match glob -result {not a number: 'five'*}

test fingers-2.2 {a netlist with no subcircuit is an error} -body {
    fingers::merge "X0 a g b pw sky130_fd_pr__nfet_01v8 w=5 l=0.15"
} -returnCodes error -result {no .subckt in the netlist}

test fingers-2.3 {a missing input file fails the command} -body {
    set code [catch {exec tclsh $script [file join $cases no_such.spice] \
                         [file join [temporaryDirectory] merged.spice]} message]
    list $code [string match {*cannot read*} $message]
} -result {1 1}

# Name and node pair, in sorted order, of each capacitor line
proc capacitors {lines} {
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]]} {
            lappend result [list [lindex $words 0] {*}[lsort [string tolower [lrange $words 1 2]]]]
        }
    }
    return $result
}

proc islands_case {} {
    fingers::drop_junctions [fingers::merge [read_case fingers_islands.spice]]
}

test fingers-3.1 {both junctions of every island are dropped, in any order, case or line} -body {
    capacitors [lindex [islands_case] 1]
} -result {{C0 dnw1 pw1} {C1 dnw2 pw2} {C2 dnw1 vss} {C3 dnw2 vss} {c4 dnw3 pw3} {c5 dnw3 vss} {C6 dnw4 pw4} {C7 dnw4 vss} {C8 dnw10 pw10} {C9 dnw10 vss}}

test fingers-3.2 {near misses and every other capacitor are kept} -body {
    capacitors [split [lindex [islands_case] 0] \n]
} -result {{C10 dnw2 pw1} {C11 dnw3 dnw4} {C12 pw3 vss} {C13 dnw3 vdd} {c14 dnw4 in} {C15 dnw1 pw10} {C16 dnw10 pw1} {C17 dnw2 vss_strap} {C18 dnw2 vdd}}

test fingers-3.3 {no capacitor is lost or changed beyond the dropped ones} -body {
    lassign [islands_case] kept dropped
    set before [lsort [lsearch -all -inline -regexp [fingers::logical_lines [read_case fingers_islands.spice]] {^[Cc]}]]
    set after [lsort [concat [lsearch -all -inline -regexp [split $kept \n] {^[Cc]}] $dropped]]
    list [llength $before] [expr {$before eq $after}] [lsearch -inline [split $kept \n] {X3 *}]
} -result {19 1 {X3 dnw4 pw4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2}}

test fingers-3.4 {the command lists the dropped capacitors at the head} -body {
    set output [file join [temporaryDirectory] islands_merged.spice]
    exec tclsh $script [file join $cases fingers_islands.spice] $output
    set handle [open $output]
    set lines [split [read $handle] \n]
    close $handle
    file delete $output
    list [lrange $lines 1 3] [llength [lsearch -all $lines {\*   [Cc]*}]]
} -result {{{* island junction capacitors dropped, modelled by the kit's diodes:} {*   C0 dnw1 pw1 2.383e-14} {*   C1 pw2 dnw2 2.12626e-14}} 10}

test fingers-3.5 {a netlist without island ports loses no capacitor} -body {
    lindex [fingers::drop_junctions [fingers::merge [read_case fingers.spice]]] 1
} -result {}

test fingers-4.1 {an island without its substrate capacitor is an error} -body {
    fingers::drop_junctions [read_case fingers_island_missing.spice]
} -returnCodes error -result {island 2 has no dnw-vss capacitor}

test fingers-4.2 {an island capacitor that is no number is an error} -body {
    fingers::drop_junctions [read_case fingers_island_garbled.spice]
} -returnCodes error -match glob -result {not a capacitance: '3.4e-1x4'*}

test fingers-4.3 {a missing island capacitor fails the command and writes nothing} -body {
    set output [file join [temporaryDirectory] missing_merged.spice]
    file delete $output
    set code [catch {exec tclsh $script [file join $cases fingers_island_missing.spice] $output} message]
    list $code [string match {*island 2 has no dnw-vss capacitor*} $message] [file exists $output]
} -result {1 1 0}

cleanupTests
