# ---------------------------------------------------------------------------
# compression.test
# Tests of the input 1 dB point
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts compression.tcl]

proc summary {result} {
    return [list [format %.3f [dict get $result p1db_dbm]] \
                 [dict get $result sign] [dict get $result bound]]
}

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

test compression-1.1 {compressing gain crosses -1 dB at 7 dBm} -body {
    summary [compression::p1db {0 2 4 6 8 10} {10.0 10.0 9.9 9.5 8.5 7.0}]
} -result {7.000 -1 0}

test compression-1.2 {expanding gain crosses +1 dB at 14 dBm} -body {
    summary [compression::p1db {0 4 8 12 16} {-6.0 -6.0 -5.8 -5.4 -4.6}]
} -result {14.000 1 0}

test compression-1.3 {expansion first, compression later} -body {
    summary [compression::p1db {0 4 8 12 16} {-6.0 -5.5 -4.5 -6.5 -8.0}]
} -result {6.000 1 0}

test compression-1.4 {compression first, expansion later} -body {
    summary [compression::p1db {0 4 8 12 16} {-6.0 -6.5 -7.5 -5.5 -4.0}]
} -result {6.000 -1 0}

test compression-1.5 {swing from +0.8 to -1.2 dB crosses -1 dB} -body {
    summary [compression::p1db {0 5 10} {3.0 3.8 1.8}]
} -result {9.500 -1 0}

test compression-1.6 {exact -1 dB on a point} -body {
    summary [compression::p1db {-10 0 10} {5.0 4.5 4.0}]
} -result {10.000 -1 0}

test compression-1.7 {reference is the first gain, not the largest} -body {
    summary [compression::p1db {0 2 4 6} {10.0 10.8 10.2 9.2}]
} -result {6.000 0 1}

test compression-1.8 {no 1 dB move reports the last power as a bound} -body {
    summary [compression::p1db {-10 0 10 18} {-7.0 -7.1 -7.4 -7.9}]
} -result {18.000 0 1}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test compression-2.1 {powers out of order fail} -body {
    compression::p1db {0 4 2 6} {1.0 1.0 1.0 1.0}
} -returnCodes error -match glob -result {*power 2.0 dBm follows 4.0 dBm}

test compression-2.2 {unequal lengths fail} -body {
    compression::p1db {0 4 8} {1.0 1.0}
} -returnCodes error -match glob -result {*3 powers but 2 gains}

test compression-2.3 {one point fails} -body {
    compression::p1db {0} {1.0}
} -returnCodes error -match glob -result {*1 points, at least 2*}

test compression-2.4 {empty lists fail} -body {
    compression::p1db {} {}
} -returnCodes error -match glob -result {*0 points, at least 2*}

test compression-2.5 {garbled gain fails} -body {
    compression::p1db {0 4 8} {1.0 1,0 1.0}
} -returnCodes error -match glob -result {*gain "1,0" is not a finite number}

test compression-2.6 {NaN power fails} -body {
    compression::p1db {0 NaN 8} {1.0 1.0 1.0}
} -returnCodes error -match glob -result {*power "NaN" is not a finite number}

# ---------------------------------------------------------------------------
# Envelope steps
# ---------------------------------------------------------------------------

test compression-3.1 {two steps with a ramp between them} -body {
    compression::plateaus {0 1 2 3 4 5 6 7 8} {0 1 1 1 1.5 2 2 2 2} 1.5
} -result {{1.0 3.0 1.0} {5.0 8.0 2.0}}

test compression-3.2 {a step shorter than the minimum is skipped} -body {
    compression::plateaus {0 1 2 3 4 5 6 7} {1 1 1 2 2 3 3 3} 1.5
} -result {{0.0 2.0 1.0} {5.0 7.0 3.0}}

test compression-3.3 {a falling step is kept in time order} -body {
    compression::plateaus {0 1 2 3 4 5} {2 2 2 1 1 1} 1.5
} -result {{0.0 2.0 2.0} {3.0 5.0 1.0}}

test compression-3.4 {no step long enough fails} -body {
    compression::plateaus {0 1 2 3} {0 1 2 3} 1.5
} -returnCodes error -match glob -result {*no envelope step*}

test compression-3.5 {zero envelope is no step} -body {
    compression::plateaus {0 1 2 3 4} {0 0 0 0 0} 1.0
} -returnCodes error -match glob -result {*no envelope step*}

test compression-3.6 {garbled level fails} -body {
    compression::plateaus {0 1 2} {1 x 1} 0.5
} -returnCodes error -match glob -result {*envelope level "x" is not a finite number}

test compression-3.7 {unequal lengths fail} -body {
    compression::plateaus {0 1 2} {1 1} 0.5
} -returnCodes error -match glob -result {*3 times but 2 envelope levels}

# ---------------------------------------------------------------------------
# Available power of the source
# ---------------------------------------------------------------------------

test compression-4.1 {EMF of 2 sqrt(0.1) V behind 50 ohm is 0 dBm} -body {
    compression::available_dbm [expr {2.0 * sqrt(0.1)}] 50
} -result 0.0

test compression-4.2 {EMF of +18 dBm behind 50 ohm} -body {
    compression::available_dbm [expr {2.0 * sqrt(0.1 * 10 ** 1.8)}] 50.0
} -result 18.0

test compression-4.3 {twice the EMF is 6.02 dB more} -body {
    compression::available_dbm [expr {4.0 * sqrt(0.1)}] 50
} -result 6.02

test compression-4.4 {twice the resistance is 3.01 dB less} -body {
    compression::available_dbm [expr {2.0 * sqrt(0.1)}] 100
} -result -3.01

test compression-4.5 {zero EMF fails} -body {
    compression::available_dbm 0 50
} -returnCodes error -match glob -result {*has no power*}

test compression-4.6 {garbled resistance fails} -body {
    compression::available_dbm 0.6 5O
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
