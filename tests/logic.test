# ---------------------------------------------------------------------------
# logic.test
# Tests of the converter logic bench runner
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. rtl tb_logic.tcl]

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Scratch folders go under TMPDIR, never into the checkout
set base [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
        crustep_logic_[pid]]
file delete -force $base
file mkdir $base

test logic-1.1 {a clean bench run gives its checks and no failure} -body {
    logic::figures [read_case logic_bench.txt] {checks failures}
} -result {checks 19825 failures 0}

test logic-1.2 {failure lines do not hide the count of a failing run} -body {
    logic::figures [read_case logic_lsb_first.txt] {checks failures}
} -result {checks 19825 failures 12309}

test logic-1.3 {the reset test gives its count} -body {
    logic::figure [read_case logic_reset.txt] reset_unknowns
} -result 0

test logic-2.1 {a count that is no number is an error} -body {
    logic::figure [read_case logic_garbled.txt] failures
} -returnCodes error -result {figure failures is not a count: 'failures = none'}

test logic-2.2 {a figure printed twice is an error} -body {
    logic::figure [read_case logic_twice.txt] failures
} -returnCodes error -result {figure failures printed 2 times}

test logic-2.3 {a run that stopped before its figures is an error} -body {
    logic::figure [read_case logic_fatal.txt] failures
} -returnCodes error -result {no figure failures}

test logic-2.4 {a negative count is an error} -body {
    logic::figure "reset_unknowns = -1" reset_unknowns
} -returnCodes error -result {figure reset_unknowns is not a count: 'reset_unknowns = -1'}

test logic-3.1 {a bench that does not compile fails the run} -body {
    logic::run $base no_such_bench
} -returnCodes error -match glob -result {iverilog failed on no_such_bench:*}

test logic-3.2 {the runner without a folder exits with an error} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join $here .. rtl tb_logic.tcl] 2>@1} message]
    array set env $saved
    list $code [string match {*give the run folder*} $message]
} -result {1 1}

file delete -force $base
cleanupTests
