# ---------------------------------------------------------------------------
# figures.test
# Tests of the bench figure scripts on synthetic runs
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
source [file join $scripts spi_stimulus.tcl]

set pi      [expr {acos(-1.0)}]
set carrier 3.1e9

# Figure script run on a folder; returns its output, or an error
proc figures {script args} {
    return [exec tclsh [file join $::scripts $script] {*}$args 2>@1]
}

# Overlapping synthetic windows leave about 0.002 dB of integration error,
# so the transient figures are compared to 0.01 dB.
proc figure {output name {digits 3}} {
    if {![regexp -line "^$name *= *(\\S+)" $output -> value]} {
        error "no figure $name in: $output"
    }
    return [format %.${digits}f $value]
}

# Synthetic run folders go under TMPDIR, never into the checkout, and are
# removed when the file ends.
set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        crustep_figures_[pid]]
file delete -force $base
file mkdir $base

proc scratch {name} {
    set folder [file join $::base $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Carrier samples over the 17 periods that end at each of the given times,
# with the attenuation that attenuation_at returns for that time.
proc write_transient {path level_column level_at ends attenuation_at} {
    global carrier pi
    set period [expr {1.0 / $carrier}]
    set rows {}
    foreach end $ends {
        set start [expr {$end - 17 * $period}]
        set loss [{*}$attenuation_at $end]
        for {set i 0} {$i <= 17 * 32} {incr i} {
            set t [expr {$start + $i * $period / 32.0}]
            lappend rows [list $t [{*}$level_at $t] \
                    [expr {0.2 * sin(2 * $pi * $carrier * $t)}] \
                    [expr {0.2 * pow(10, -$loss / 20.0) * sin(2 * $pi * $carrier * $t + 0.3)}]]
        }
    }
    set channel [open $path w]
    puts $channel "time $level_column v(source) v(pout)"
    foreach row [lsort -real -index 0 $rows] {
        puts $channel [join $row " "]
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Function and settling
# ---------------------------------------------------------------------------

# LE is high for 10 ns from each load time; samples land on it through
# the windows, which start 90 ns after each edge.
proc latch_level {sequence t} {
    foreach {load code} $sequence {
        if {$t >= $load && $t < $load + 10e-9} {
            return 1.8
        }
    }
    return 0.0
}

proc function_loss {sequence offsets t} {
    foreach {load code} $sequence {
        if {$t > $load && $t < $load + 120e-9} {
            set offset [expr {[dict exists $offsets $code] ? [dict get $offsets $code] : 0.0}]
            return [expr {2.0 + 0.75 * [scan $code %b] + $offset}]
        }
    }
    # state 0000 from reset
    return 2.0
}

proc function_run {folder offsets} {
    set sequence [dict get $::spi::sequences function]
    set ends {}
    foreach {load code} $sequence {
        lappend ends [expr {$load - 1e-9}] [expr {$load + 108.5e-9}]
    }
    # Samples around each LE edge so the edge can be found
    set path [file join $folder function.txt]
    write_transient $path v(latch) [list latch_level $sequence] \
            [lsort -real [concat $ends [lmap {load code} $sequence {expr {$load + 5e-9}}]]] \
            [list function_loss $sequence $offsets]
}

test figures-1.1 {exact steps give no code error} -body {
    set folder [scratch exact]
    function_run $folder {}
    figure [figures transient_figures.tcl function $folder] worst_code_error_db 2
} -result 0.00

test figures-1.2 {code 1000 short by 0.25 dB} -body {
    set folder [scratch short]
    function_run $folder {1000 -0.25}
    figure [figures transient_figures.tcl function $folder] worst_code_error_db 2
} -result 0.25

test figures-1.3 {code 1111 over by 0.3 dB is reported as a magnitude} -body {
    set folder [scratch over]
    function_run $folder {1111 0.3 0001 -0.1}
    figure [figures transient_figures.tcl function $folder] worst_code_error_db 2
} -result 0.30

test figures-1.4 {a missing run file fails} -body {
    figures transient_figures.tcl function [scratch empty]
} -returnCodes error -match glob -result {*cannot open*function.txt*}

test figures-1.5 {a run with no LE edge fails} -body {
    set folder [scratch noedge]
    write_transient [file join $folder function.txt] v(latch) {apply {t {return 0.0}}} \
            {200e-9 400e-9} {apply {t {return 3.0}}}
    figures transient_figures.tcl function $folder
} -returnCodes error -match glob -result {*0 LE edges*}

# Settling: 0.15 dB short 100 ns after the first LE, settled 250 ns after
proc settling_loss {t} {
    if {$t < 90e-9} {return 2.0}
    if {$t < 195e-9} {return 13.1}
    if {$t < 350e-9} {return 13.25}
    return 2.0
}

test figures-2.1 {attenuation 0.15 dB off its final value} -body {
    set folder [scratch settling]
    set sequence [dict get $::spi::sequences settling]
    set ends {}
    foreach {load code} $sequence {
        lappend ends [expr {$load + 5e-9}] [expr {$load + 100.5e-9}] [expr {$load + 250.5e-9}]
    }
    write_transient [file join $folder settling.txt] v(latch) [list latch_level $sequence] \
            $ends settling_loss
    figure [figures transient_figures.tcl settling $folder] settle_error_db 2
} -result 0.15

test figures-2.3 {an attenuation that never follows the codes fails} -body {
    set folder [scratch stuck]
    set sequence [dict get $::spi::sequences settling]
    set ends {}
    foreach {load code} $sequence {
        lappend ends [expr {$load + 5e-9}] [expr {$load + 100.5e-9}] [expr {$load + 250.5e-9}]
    }
    write_transient [file join $folder settling.txt] v(latch) [list latch_level $sequence] \
            $ends {apply {t {return 2.0}}}
    figures transient_figures.tcl settling $folder
} -returnCodes error -match glob -result {*1111 to 0000 moved 0.000 dB, nominal 11.25 dB: the codes did not load*}

test figures-2.2 {an unknown bench fails} -body {
    figures transient_figures.tcl idle [scratch unknown]
} -returnCodes error -match glob -result {*usage*}

# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

# Steps of 20 ns at the given powers, with the given gains (dB)
proc compression_run {path powers gains} {
    global carrier pi
    set period [expr {1.0 / $carrier}]
    set channel [open $path w]
    puts $channel "time v(env) v(source) v(pout)"
    set step 0
    foreach power $powers gain $gains {
        set emf [expr {2.0 * sqrt(0.1 * pow(10, $power / 10.0))}]
        set start [expr {$step * 20e-9 + 1e-9}]
        set end   [expr {($step + 1) * 20e-9}]
        puts $channel "[expr {$start - 0.5e-9}] [expr {$emf * 0.99}] 0 0"
        set first [expr {$end - 17 * $period}]
        puts $channel "$start $emf [expr {$emf * sin(2 * $pi * $carrier * $start)}] 0"
        for {set i 0} {$i <= 17 * 32} {incr i} {
            set t [expr {$first + $i * $period / 32.0}]
            set source [expr {$emf * sin(2 * $pi * $carrier * $t)}]
            puts $channel "$t $emf $source [expr {pow(10, $gain / 20.0) * $source}]"
        }
        incr step
    }
    close $channel
}

test figures-3.1 {compression between 15 and 16.5 dBm, expansion never} -body {
    set folder [scratch compression]
    set powers {0 6 9 11 13 15 16.5 18}
    compression_run [file join $folder compression_0.txt] $powers {-7 -7 -7 -7 -7 -7.5 -8.2 -9}
    compression_run [file join $folder compression_15.txt] $powers {-18 -18 -18 -18 -18 -18 -18 -18}
    set output [figures compression_figures.tcl $folder]
    list [figure $output p1db_in_0000_dbm] [figure $output p1db_in_1111_dbm] \
            [regexp {state 0000: gain falls, sign -1} $output] \
            [regexp {state 1111: no 1 dB move} $output]
} -result {16.071 18.000 1 1}

test figures-3.2 {expansion in 1111 is caught with its sign} -body {
    set folder [scratch expansion]
    set powers {0 6 9 11 13 15 16.5 18}
    compression_run [file join $folder compression_0.txt] $powers {-7 -7 -7 -7 -7 -7 -7 -7}
    compression_run [file join $folder compression_15.txt] $powers {-18 -18 -18 -18 -17.5 -16.5 -16 -16}
    set output [figures compression_figures.tcl $folder]
    list [figure $output p1db_in_1111_dbm] [regexp {state 1111: gain rises, sign \+1} $output]
} -result {14.000 1}

test figures-3.3 {a missing state fails} -body {
    set folder [scratch halfcompression]
    compression_run [file join $folder compression_0.txt] {0 6} {-7 -7}
    figures compression_figures.tcl $folder
} -returnCodes error -match glob -result {*compression_15.txt*}

test figures-3.4 {a garbled table fails} -body {
    set folder [scratch garbled]
    set channel [open [file join $folder compression_0.txt] w]
    puts $channel "time v(env) v(source) v(pout)\n0 1 0 x"
    close $channel
    figures compression_figures.tcl $folder
} -returnCodes error -match glob -result {*not a finite number*}

file delete -force $base
cleanupTests
