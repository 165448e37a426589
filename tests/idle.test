# ---------------------------------------------------------------------------
# idle.test
# Tests of the static current figure
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set script [file join $here .. scripts idle_figures.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

test idle-1.1 {the larger current is the figure, in either order} -body {
    list [idle::worst {0 0.3 15 0.7}] [idle::worst {0 0.7 15 0.3}]
} -result {0.7 0.7}

test idle-1.2 {a reversed current keeps its sign when it is the larger} -body {
    list [idle::worst {0 0.5 15 -2.0}] [idle::worst {0 -2.0 15 0.5}]
} -result {-2.0 -2.0}

test idle-1.3 {a run log gives both states} -body {
    idle::read_log [case idle_run.txt]
} -result {0 0.0069 15 0.0123}

test idle-1.4 {the command prints the reversed current, not zero} -body {
    set folder [makeDirectory idle_reversed]
    file copy -force [case idle_reversed.txt] [file join $folder run.log]
    regexp -line -inline {^idle_current_ua = .*$} [exec tclsh $script $folder]
} -cleanup {
    removeDirectory idle_reversed
} -result {{idle_current_ua = -0.0123}}

test idle-2.1 {a log without state 15 is an error} -body {
    idle::read_log [case idle_one_state.txt]
} -returnCodes error -match glob -result {*no current for state 15*}

test idle-2.2 {a current that is no number is an error} -body {
    idle::read_log [case idle_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line 'state 15: nan uA'}

test idle-2.3 {a missing run log fails the command} -body {
    set folder [makeDirectory idle_empty]
    list [catch {exec tclsh $script $folder} message] [string match {*cannot read*} $message]
} -cleanup {
    removeDirectory idle_empty
} -result {1 1}

cleanupTests
