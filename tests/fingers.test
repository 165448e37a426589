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

cleanupTests
