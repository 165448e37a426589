# ---------------------------------------------------------------------------
# transient_figures.tcl
# Step and settling errors of the whole-circuit benches
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/transient_figures.tcl function|settling [DIR]
# Reads BENCH.txt (time, v(latch), v(source), v(pout)) from DIR, which
# defaults to SIGNOFF_DIR. The codes and LE times are the ones that
# scripts/spi_stimulus.tcl wrote into the bench's stimulus.

set here [file dirname [file normalize [info script]]]
source [file join $here run_folder.tcl]
source [file join $here envelope.tcl]
source [file join $here spi_stimulus.tcl]

set carrier   3.1e9
set periods   16
set step_db   0.75
set edge_slip 1e-9

if {[llength $argv] < 1 || [lindex $argv 0] ni {function settling}} {
    puts stderr "usage: tclsh scripts/transient_figures.tcl function|settling \[DIR\]"
    exit 2
}
set bench [lindex $argv 0]
set folder [run_folder [lrange $argv 1 end] transient_figures]

set table [envelope::read_columns [file join $folder $bench.txt]]
foreach column {time v(latch) v(source) v(pout)} {
    if {![dict exists $table $column]} {
        error "transient_figures: $bench.txt has no column $column"
    }
}
set times [dict get $table time]

# Attenuation over the whole periods that end at a given time
proc attenuation {end} {
    global table times carrier periods
    set start  [expr {$end - $periods / $carrier}]
    set source [envelope::amplitude $times [dict get $table v(source)] $carrier $start $end]
    set output [envelope::amplitude $times [dict get $table v(pout)] $carrier $start $end]
    return [expr {20.0 * log10($source / $output)}]
}

# LE edges as simulated, checked against the stimulus
set sequence [dict get $spi::sequences $bench]
set latch [dict get $table v(latch)]
set threshold [expr {0.5 * [tcl::mathfunc::max {*}$latch]}]
set edges [envelope::rising_edges $times $latch $threshold]
if {[llength $edges] != [llength $sequence] / 2} {
    error "transient_figures: [llength $edges] LE edges in $bench.txt, the stimulus has [expr {[llength $sequence] / 2}]"
}
foreach edge $edges {load_time code} $sequence {
    if {abs($edge - $load_time) > $edge_slip} {
        error "transient_figures: LE edge at $edge s, the stimulus has it at $load_time s"
    }
}

switch $bench {
    function {
        # Every code 108 ns after its LE, against the first 0000
        set reference {}
        set worst 0.0
        set report {}
        foreach edge $edges {load_time code} $sequence {
            set value [attenuation [expr {$edge + 108e-9}]]
            if {$reference eq ""} {
                set reference $value
            }
            set error [expr {$value - $reference - $step_db * [scan $code %b]}]
            lappend report [format "%s %+.3f" $code $error]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
        puts [format "worst_code_error_db = %.4f" [expr {abs($worst)}]]
        puts "step errors (dB) by code: [join $report {, }]"
    }
    settling {
        # 100 ns after each LE against 250 ns after it
        # A converter that never loads leaves the attenuation still, which
        # would read as perfect settling, so each final value must have
        # moved by at least half its nominal step from the one before.
        set worst 0.0
        set previous {}
        foreach edge $edges {load_time code} $sequence {
            set early [attenuation [expr {$edge + 100e-9}]]
            set final [attenuation [expr {$edge + 250e-9}]]
            set error [expr {$early - $final}]
            puts [format "to %s: %.3f dB at 100 ns, %.3f dB at 250 ns" $code $early $final]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
            if {$previous ne ""} {
                lassign $previous last_code last_final
                set nominal [expr {$step_db * abs([scan $code %b] - [scan $last_code %b])}]
                if {abs($final - $last_final) < 0.5 * $nominal} {
                    error [format "transient_figures: %s to %s moved %.3f dB, nominal %.2f dB: the codes did not load" \
                            $last_code $code [expr {abs($final - $last_final)}] $nominal]
                }
            }
            set previous [list $code $final]
        }
        puts [format "settle_error_db = %.4f" [expr {abs($worst)}]]
    }
}
