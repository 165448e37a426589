# ---------------------------------------------------------------------------
# all.tcl
# Runs every tcltest file of the project
# ---------------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

set passed  0
set failed  0
set skipped 0

proc report {file total passed_here skipped_here failed_here args} {
    global passed failed skipped reported
    incr passed  $passed_here
    incr failed  $failed_here
    incr skipped $skipped_here
    set reported($file) 1
}

# Each file runs in its own interpreter so that procedures and variables of
# one file cannot hide a fault in another.
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set child [interp create]
    interp alias $child ::report_to_all {} report $name
    $child eval [list set ::argv $argv]
    $child eval [list set ::argv0 $file]

    set code [catch {
        $child eval {
            package require tcltest 2.5
            proc ::tcltest::ReportToParent {total passed skipped failed args} {
                ::report_to_all $total $passed $skipped $failed
            }
        }
        $child eval [list source $file]
    } message]

    # A file that stops early or reports nothing counts as one failure
    if {$code != 0} {
        puts "$name: could not be sourced: $message"
        incr failed
    } elseif {![info exists reported($name)]} {
        puts "$name: reported no results"
        incr failed
    }
    interp delete $child
}

if {$skipped > 0} {
    puts "tcltest: $skipped skipped"
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
