# ---------------------------------------------------------------------------
# flow.test
# Tests of the report readers of the converter flow
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. flow run.tcl]

proc case {name} {
    file join $::cases $name
}

# Scratch folders go under TMPDIR, never into the checkout
set base [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
        crustep_flow_[pid]]
file delete -force $base
file mkdir $base

# ---------------------------------------------------------------------------
# Corner figures
# ---------------------------------------------------------------------------

test flow-1.1 {the slow corner's figures} -body {
    flow::corner_figures [case sta_slow.txt]
} -result {corner slow setup_slack_ns 2.8981 hold_slack_ns 0.6248 antenna_violations 0}

test flow-1.2 {a negative slack and a violation count are kept} -body {
    set values [flow::corner_figures [case sta_negative.txt]]
    list [dict get $values hold_slack_ns] [dict get $values antenna_violations]
} -result {-0.042 2}

test flow-1.3 {a garbled slack is an error} -body {
    flow::corner_figures [case sta_garbled.txt]
} -returnCodes error -match glob -result {*setup_slack_ns is not a number: '2.89.81'}

test flow-1.4 {a slack of nan is an error} -body {
    flow::corner_figures [case sta_nan.txt]
} -returnCodes error -match glob -result {*hold_slack_ns is not a number: 'nan'}

test flow-1.5 {a missing slack is an error} -body {
    flow::corner_figures [case sta_no_hold.txt]
} -returnCodes error -match glob -result {*: no hold_slack_ns}

test flow-1.6 {a missing report is an error} -body {
    flow::corner_figures [case sta_none.txt]
} -returnCodes error -match glob -result {cannot read *sta_none.txt}

test flow-1.7 {a line of another form is an error} -body {
    set path [file join $base sta_extra.txt]
    set handle [open $path w]
    puts -nonewline $handle [flow::read_text [case sta_fast.txt]]
    puts $handle "worst slack max 4.28"
    close $handle
    flow::corner_figures $path
} -returnCodes error -match glob -result {*unreadable line 'worst slack max 4.28'}

# ---------------------------------------------------------------------------
# Worst of the corners
# ---------------------------------------------------------------------------

test flow-2.1 {the worst slack in either order of the corners} -body {
    list [flow::worst {2.8981 0.1140}] [flow::worst {0.1140 2.8981}]
} -result {0.114 0.114}

test flow-2.2 {a negative slack is the worst} -body {
    list [flow::worst {-0.042 0.6248}] [flow::worst {0.6248 -0.042}]
} -result {-0.042 -0.042}

test flow-2.3 {no values is an error} -body {
    flow::worst {}
} -returnCodes error -result {no values}

# ---------------------------------------------------------------------------
# Router violations
# ---------------------------------------------------------------------------

test flow-3.1 {a clean route} -body {
    flow::route_drc [case route_clean.json] [case route_clean.rpt]
} -result 0

test flow-3.2 {one spacing violation after the first iteration} -body {
    flow::route_drc [case route_one.json] [case route_one.rpt]
} -result 1

test flow-3.3 {a report that disagrees with the metric is an error} -body {
    flow::route_drc [case route_clean.json] [case route_one.rpt]
} -returnCodes error -match glob -result {*route_one.rpt holds 1 violations, the router reported 0}

test flow-3.4 {a metric file with no count is an error} -body {
    flow::route_drc [case route_no_count.json] [case route_one.rpt]
} -returnCodes error -match glob -result {*: no detailedroute__route__drc_errors}

test flow-3.5 {a cut-off metric file is an error} -body {
    flow::route_drc [case route_garbled.json] [case route_one.rpt]
} -returnCodes error -match glob -result {*route_garbled.json: not a JSON metric file: *}

test flow-3.6 {a missing router report is an error} -body {
    flow::route_drc [case route_clean.json] [case route_none.rpt]
} -returnCodes error -match glob -result {cannot read *route_none.rpt}

# ---------------------------------------------------------------------------
# Corner libraries
# ---------------------------------------------------------------------------

test flow-4.1 {config.mk gives one library for each corner} -body {
    set libs [flow::corner_libs [file join $here .. flow config.mk]]
    list [file tail [dict get $libs slow]] [file tail [dict get $libs fast]]
} -result {sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib}

test flow-4.2 {two libraries for one corner is an error} -body {
    set path [file join $base two.mk]
    set handle [open $path w]
    puts $handle "export SLOW_LIB_FILES = [info script] [info script]"
    puts $handle "export FAST_LIB_FILES = [info script]"
    close $handle
    flow::corner_libs $path
} -returnCodes error -match glob -result {*for the slow corner, expected one library}

test flow-4.3 {a library that is not there is an error} -body {
    set path [file join $base missing.mk]
    set handle [open $path w]
    puts $handle "export SLOW_LIB_FILES = [file join $base none.lib]"
    puts $handle "export FAST_LIB_FILES = [info script]"
    close $handle
    flow::corner_libs $path
} -returnCodes error -match glob -result {cannot read *none.lib}

file delete -force $base
cleanupTests
