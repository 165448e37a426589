# ---------------------------------------------------------------------------
# stress.test
# Tests of the off-switch stress figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stress_figures.tcl]

proc deck_columns {} {
    set handle [open [file join $::here .. benches stress.sp]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*wrdata \$table (.*)$} $text -> columns]} {
        error "stress.sp writes no table"
    }
    return $columns
}

# Drain at 0 V, source on a strap that swings to -0.2 V
set strap_table [dict create \
    d {0.0 0.0 0.0} g {0.3 0.1 0.2} s {0.0 -0.2 0.1} b {0.2 0.0 0.1}]

test stress-1.1 {Vgs and Vbs are taken against the strap when it is the lower terminal} -body {
    lassign [stress::peaks $strap_table d g s b] vgs vbs vds
    list [format %.2f $vgs] [format %.2f $vbs] [format %.2f $vds]
} -result {0.30 0.20 0.20}

test stress-1.2 {drain and source give the same peaks in either order} -body {
    expr {[stress::peaks $strap_table d g s b] eq [stress::peaks $strap_table s g d b]}
} -result 1

test stress-1.3 {no switch is taken against ideal ground} -body {
    lsearch -all -inline [stress::probes $switches] ground
} -result {}

test stress-1.4 {each series switch and bottom shunt device is probed on its strap} -body {
    set straps {}
    foreach {name off drain gate source body} $switches {
        foreach node [list $drain $source] {
            if {[string match *_strap) $node]} {
                lappend straps $name
            }
        }
    }
    set straps
} -result {cell_6db/M1 cell_6db/M4 cell_3db/M1 cell_3db/M3 cell_1p5db/M1 cell_1p5db/M3 cell_0p75db/M1 cell_0p75db/M3}

test stress-1.5 {the deck writes every node that the figures read} -body {
    set columns [deck_columns]
    lmap node [stress::probes $switches] {expr {$node in $columns ? [continue] : $node}}
} -result {}

test stress-2.1 {a node missing from the table is an error} -body {
    stress::peaks $strap_table d g vss_strap b
} -returnCodes error -result {stress_figures: no column vss_strap}

cleanupTests
