# ---------------------------------------------------------------------------
# compression_figures.tcl
# Input P1dB of states 0000 and 1111
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/compression_figures.tcl [DIR]
# Reads compression_0.txt and compression_15.txt (time, v(env), v(source),
# v(pout)) from DIR, which defaults to SIGNOFF_DIR.

set here [file dirname [file normalize [info script]]]
source [file join $here run_folder.tcl]
source [file join $here envelope.tcl]
source [file join $here compression.tcl]

set carrier      3.1e9
set periods      16
set min_step     10e-9
set source_ohms  50.0

set folder [run_folder $argv compression_figures]

foreach {code label} {0 0000 15 1111} {
    set table [envelope::read_columns [file join $folder compression_$code.txt]]
    foreach column {time v(env) v(source) v(pout)} {
        if {![dict exists $table $column]} {
            error "compression_figures: compression_$code.txt has no column $column"
        }
    }
    set times [dict get $table time]

    # Last whole periods of every envelope step
    set powers {}
    set gains  {}
    foreach step [compression::plateaus $times [dict get $table v(env)] $min_step] {
        lassign $step start end emf
        set t0 [expr {$end - $periods / $carrier}]
        set source [envelope::amplitude $times [dict get $table v(source)] $carrier $t0 $end]
        set output [envelope::amplitude $times [dict get $table v(pout)] $carrier $t0 $end]
        lappend powers [compression::available_dbm $emf $source_ohms]
        lappend gains  [expr {20.0 * log10($output / $source)}]
    }
    set result [compression::p1db $powers $gains]

    puts [format "p1db_in_${label}_dbm = %.3f" [dict get $result p1db_dbm]]
    set sign [dict get $result sign]
    set kind [dict get {-1 "gain falls" 0 "no 1 dB move up to the last step, a bound" 1 "gain rises"} $sign]
    puts [format "state %s: %s, sign %+d" $label $kind $sign]
    puts "state $label: [join [lmap p $powers g $gains {format {%.1f dBm %.3f dB} $p $g}] {, }]"
}
