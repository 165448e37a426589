# ---------------------------------------------------------------------------
# idle_figures.tcl
# Static supply current of the idle bench
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/idle_figures.tcl [DIR]
# Reads the "state N: I uA" lines that benches/idle.sp writes to run.log.
# The figure keeps its sign, so a current that flows back into the supply
# can't read as zero.

set here [file dirname [file normalize [info script]]]
source [file join $here run_folder.tcl]

namespace eval idle {}

# State and current of every state line; both states must be there
proc idle::read_log {path} {
    if {![file readable $path]} {
        error "idle_figures: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set currents [dict create]
    foreach line [split $text \n] {
        if {![string match "state *" $line]} {
            continue
        }
        set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
        if {![regexp "^state (\\d+): ($number) uA\$" $line -> state current]} {
            error "idle_figures: unreadable line '$line'"
        }
        dict set currents $state $current
    }
    foreach state {0 15} {
        if {![dict exists $currents $state]} {
            error "idle_figures: no current for state $state in $path"
        }
    }
    return $currents
}

# Current of largest magnitude, with its sign
proc idle::worst {currents} {
    set worst 0.0
    dict for {state current} $currents {
        if {abs($current) > abs($worst)} {
            set worst $current
        }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [run_folder $argv idle_figures]
    if {[catch {idle::read_log [file join $folder run.log]} currents]} {
        puts stderr $currents
        exit 1
    }
    dict for {state current} $currents {
        puts [format "state %2d: %.4f uA" $state $current]
    }
    puts [format "idle_current_ua = %.6g" [idle::worst $currents]]
}
