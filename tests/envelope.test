# ---------------------------------------------------------------------------
# envelope.test
# Tests of the wrdata reader and carrier amplitude
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts envelope.tcl]

set pi [expr {acos(-1.0)}]

proc rounded {value {digits 6}} {
    set text [format %.${digits}f $value]
    if {$text == 0} {
        set text [format %.${digits}f 0.0]
    }
    return $text
}

# Samples of offset + a cos(w t) + b sin(w t) + c cos(2 w t), from start,
# with steps of one period over points_per_period
proc carrier {freq points_per_period periods args} {
    global pi
    array set term {offset 0.0 a 0.0 b 0.0 c 0.0 start 0.0 jitter 0.0}
    array set term $args
    set period [expr {1.0 / $freq}]
    set step [expr {$period / $points_per_period}]
    set count [expr {$points_per_period * $periods}]
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        # Alternate early and late samples to make the steps uneven
        set shift [expr {($i % 2 ? 1.0 : -1.0) * $term(jitter) * $step}]
        if {$i == 0 || $i == $count} {
            set shift 0.0
        }
        set t [expr {$term(start) + $i * $step + $shift}]
        set angle [expr {2.0 * $pi * $freq * $t}]
        lappend times $t
        lappend values [expr {$term(offset) + $term(a) * cos($angle)
                              + $term(b) * sin($angle) + $term(c) * cos(2.0 * $angle)}]
    }
    return [list $times $values]
}

# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------

test envelope-1.1 {wrdata table gives a list for every vector name} -body {
    set data [envelope::read_columns [file join $cases sine_3g1.txt]]
    list [dict keys $data] [llength [dict get $data time]] \
         [lindex [dict get $data v(in)] 0] [lindex [dict get $data v(out)] 0]
} -result {{time v(in) v(out)} 75 0.1 0.05}

test envelope-1.2 {carrier from ngspice and its halved copy} -body {
    set data [envelope::read_columns [file join $cases sine_3g1.txt]]
    set times [dict get $data time]
    list [rounded [envelope::amplitude $times [dict get $data v(in)]  3.1e9 0.1e-9 1.3e-9] 3] \
         [rounded [envelope::amplitude $times [dict get $data v(out)] 3.1e9 0.1e-9 1.3e-9] 3]
} -result {0.500 0.250}

test envelope-1.3 {missing file fails} -body {
    envelope::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {envelope: cannot open*}

test envelope-1.4 {garbled number fails with its line} -body {
    envelope::read_columns [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*wrdata_garbled.txt:3: "1.30e-01x" is not a finite number}

test envelope-1.5 {short line fails} -body {
    envelope::read_columns [file join $cases wrdata_short.txt]
} -returnCodes error -match glob -result {*wrdata_short.txt:3: 2 columns, the header names 3}

test envelope-1.6 {header without data fails} -body {
    envelope::read_columns [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*no data}

test envelope-1.7 {NaN fails} -body {
    envelope::read_columns [file join $cases wrdata_nan.txt]
} -returnCodes error -match glob -result {*"nan" is not a finite number}

test envelope-1.8 {table without vector names fails} -body {
    envelope::read_columns [file join $cases wrdata_no_names.txt]
} -returnCodes error -match glob -result {*:1: header holds the number "0.00000000e+00"*}

# ---------------------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------------------

test envelope-2.1 {cosine of 0.7 V peak} -body {
    lassign [carrier 3.1e9 32 4 a 0.7] times values
    rounded [envelope::amplitude $times $values 3.1e9 0.0 [lindex $times end]]
} -result 0.700000

test envelope-2.2 {sine with offset and second harmonic} -body {
    lassign [carrier 3.1e9 32 4 b 0.7 offset 0.4 c 0.3] times values
    rounded [envelope::amplitude $times $values 3.1e9 0.0 [lindex $times end]]
} -result 0.700000

test envelope-2.3 {uneven steps} -body {
    lassign [carrier 3.1e9 64 4 a 0.3 b 0.4 offset 0.2 jitter 0.3] times values
    rounded [envelope::amplitude $times $values 3.1e9 0.0 [lindex $times end]] 3
} -result 0.500

test envelope-2.4 {window off the sample grid} -body {
    lassign [carrier 3.1e9 64 6 a 0.6] times values
    set t0 [expr {0.37 / 3.1e9}]
    rounded [envelope::amplitude $times $values 3.1e9 $t0 [expr {$t0 + 3.0 / 3.1e9}]] 3
} -result 0.600

test envelope-2.5 {only whole periods from t0 count} -body {
    # 0.5 V for three periods, then 1.5 V for the rest of the window
    lassign [carrier 3.1e9 32 3 a 0.5] times values
    lassign [carrier 3.1e9 32 2 a 1.5 start [expr {3.0 / 3.1e9}]] later_times later_values
    lappend times {*}[lrange $later_times 1 end]
    lappend values {*}[lrange $later_values 1 end]
    rounded [envelope::amplitude $times $values 3.1e9 0.0 [expr {3.9 / 3.1e9}]] 3
} -result 0.500

test envelope-2.6 {second harmonic alone gives nothing at the carrier} -body {
    lassign [carrier 3.1e9 32 4 c 1.0] times values
    rounded [envelope::amplitude $times $values 3.1e9 0.0 [lindex $times end]] 3
} -result 0.000

test envelope-2.7 {window shorter than a period fails} -body {
    lassign [carrier 3.1e9 32 4 a 0.7] times values
    envelope::amplitude $times $values 3.1e9 0.0 [expr {0.9 / 3.1e9}]
} -returnCodes error -match glob -result {*holds no whole period*}

test envelope-2.8 {four points a period fail} -body {
    lassign [carrier 3.1e9 4 4 a 0.7] times values
    envelope::amplitude $times $values 3.1e9 0.0 [lindex $times end]
} -returnCodes error -match glob -result {*4 points a period, at least 8*}

test envelope-2.9 {window outside the data fails} -body {
    lassign [carrier 3.1e9 32 4 a 0.7] times values
    envelope::amplitude $times $values 3.1e9 0.0 [expr {5.0 / 3.1e9}]
} -returnCodes error -match glob -result {*outside the data*}

test envelope-2.10 {unequal lengths fail} -body {
    lassign [carrier 3.1e9 32 4 a 0.7] times values
    envelope::amplitude $times [lrange $values 1 end] 3.1e9 0.0 [lindex $times end]
} -returnCodes error -match glob -result {*times but*values}

test envelope-2.11 {time running backwards fails} -body {
    lassign [carrier 3.1e9 32 4 a 0.7] times values
    set times [lreplace $times 10 11 [lindex $times 11] [lindex $times 10]]
    envelope::amplitude $times $values 3.1e9 0.0 [lindex $times end]
} -returnCodes error -match glob -result {*follows*}

# ---------------------------------------------------------------------------
# Rising edges
# ---------------------------------------------------------------------------

test envelope-4.1 {rising edges interpolated, falling ones ignored} -body {
    set edges [envelope::rising_edges {0 1 2 3 4 5 6} {0 0 1.8 1.8 0 0.9 1.8} 0.9]
    lmap t $edges {format %.3f $t}
} -result {1.500 5.000}

test envelope-4.2 {a falling waveform has no rising edge} -body {
    envelope::rising_edges {0 1 2} {1.8 0.9 0} 0.9
} -result {}

test envelope-4.3 {threshold sets the crossing time} -body {
    format %.3f [lindex [envelope::rising_edges {0 1} {0 1.8} 0.45] 0]
} -result 0.250

test envelope-4.4 {garbled value fails} -body {
    envelope::rising_edges {0 1 2} {0 y 1.8} 0.9
} -returnCodes error -match glob -result {*value: "y" is not a finite number}

test envelope-4.5 {time running backwards fails} -body {
    envelope::rising_edges {0 2 1} {0 1.8 0} 0.9
} -returnCodes error -match glob -result {*follows*}

cleanupTests
