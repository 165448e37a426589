# ---------------------------------------------------------------------------
# partial_rc.test
# Probes and network solve of the partial resistance extraction
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts partial_rc.tcl]

# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------

test network-known "a ladder of known resistors gives its two-point figures" -body {
    set network [partial_rc::read_res_ext [file join $cases partial_rc_network.txt]]
    set graph [partial_rc::reduce [dict get $network resistors] {a c d}]
    list [format %.6f [partial_rc::between $graph a c]] \
         [format %.6f [partial_rc::between $graph c a]] \
         [format %.6f [partial_rc::between $graph a d]] \
         [dict get $network devices]
} -result {2.636364 2.636364 3.181818 1}

test network-garbled "a resistor line without its value fails" -body {
    partial_rc::read_res_ext [file join $cases partial_rc_garbled.txt]
} -returnCodes error -match glob -result {*line not understood*}

test network-empty "a network without a resistor fails" -body {
    partial_rc::read_res_ext [file join $cases partial_rc_empty.txt]
} -returnCodes error -match glob -result {*holds no resistor}

test network-missing "a missing network file fails" -body {
    partial_rc::read_res_ext [file join $cases no_such_network.txt]
} -returnCodes error -match glob -result {no *extresist wrote no network}

test network-open "two nodes without a path between them fail" -body {
    set graph [partial_rc::reduce {{a b 1.0} {c d 1.0}} {a c}]
    partial_rc::between $graph a c
} -returnCodes error -match glob -result {*not connected}

test spread-order "lowest and highest are found in both orders" -body {
    list [partial_rc::spread {{x 0.3} {y 0.1}}] [partial_rc::spread {{y 0.1} {x 0.3}}]
} -result {{{y 0.1} {x 0.3}} {{y 0.1} {x 0.3}}}

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

test layout-probes "a metal-1 marker between two plates gets a probe at each end" -body {
    set mag [partial_rc::read_mag [file join $cases partial_rc_layout.txt]]
    lmap probe [partial_rc::probes $mag $cases] {lrange $probe 0 4}
} -result {{probe1_bottom metal1 125 399 end} {probe1_top metal1 125 801 end}}

test layout-written "the written layout keeps no marker and holds the probes" -body {
    set mag [partial_rc::read_mag [file join $cases partial_rc_layout.txt]]
    set path [makeFile {} partial_rc_written.mag]
    partial_rc::write_mag $mag [partial_rc::probes $mag $cases] $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [string match *rmetal1* $text] [regexp -all {rlabel metal1 125 (399|801)} $text] \
         [llength [dict get $mag ports]]
} -result {0 2 1}

test layout-garbled "a file that is no Magic layout fails" -body {
    partial_rc::read_mag [file join $cases partial_rc_network.txt]
} -returnCodes error -match glob -result {*is not a Magic layout}

cleanupTests
