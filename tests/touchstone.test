# ---------------------------------------------------------------------------
# touchstone.test
# Tests of the Touchstone reader
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts touchstone.tcl]

# Complex lists equal within a tolerance
proc near {expected actual {tolerance 1e-9}} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[llength $e] > 1} {
            if {![near $e $a $tolerance]} {
                return 0
            }
        } elseif {abs($e - $a) > $tolerance} {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------------------
# ngspice wrs2p output
# ---------------------------------------------------------------------------

test touchstone-1.1 {wrs2p file gives z0 and frequencies in Hz} -body {
    set data [touchstone::read [file join $cases pad_6db.s2p]]
    list [dict get $data z0] [dict get $data freq]
} -result {50.0 {2700000000.0 2900000000.0 3100000000.0 3300000000.0 3500000000.0}}

test touchstone-1.2 {wrs2p file of a 6.02 dB pad gives S21 = 0.5} -body {
    set data [touchstone::read [file join $cases pad_6db.s2p]]
    list [near [lrepeat 5 {0.5 0.0}] [dict get $data s21]] \
         [near [lrepeat 5 {0.5 0.0}] [dict get $data s12]] \
         [near [lrepeat 5 {0.0 0.0}] [dict get $data s11]] \
         [near [lrepeat 5 {0.0 0.0}] [dict get $data s22]]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Formats and units
# ---------------------------------------------------------------------------

test touchstone-2.1 {RI in GHz keeps the S11 S21 S12 S22 order} -body {
    set data [touchstone::read [file join $cases attenuator_ri.s2p]]
    list [near {2.7e9 3.1e9 3.5e9} [dict get $data freq] 1e-3] \
         [near {{0.10 -0.20} {0.11 -0.21} {0.12 -0.22}} [dict get $data s11]] \
         [near {{0.50  0.00} {0.00  0.50} {-0.50 0.00}} [dict get $data s21]] \
         [near {{0.25  0.25} {0.20 -0.10} {0.10  0.00}} [dict get $data s12]] \
         [near {{-0.05 0.03} {-0.06 0.04} {-0.07 0.05}} [dict get $data s22]]
} -result {1 1 1 1 1}

test touchstone-2.2 {MA in MHz turns angles in degrees with their sign} -body {
    set data [touchstone::read [file join $cases attenuator_ma.s2p]]
    set s22_angle [expr {-60.0 * acos(-1.0) / 180.0}]
    list [dict get $data z0] \
         [near {2.7e9 3.5e9} [dict get $data freq] 1e-3] \
         [near {{0.0 -0.5} {0.0 0.5}} [dict get $data s21]] \
         [near [list {0.1767766953 0.1767766953} {0.1767766953 -0.1767766953}] \
               [dict get $data s12]] \
         [near [list {-0.2 0.0} [list [expr {0.2 * cos($s22_angle)}] \
               [expr {0.2 * sin($s22_angle)}]]] [dict get $data s22]]
} -result {75.0 1 1 1 1}

test touchstone-2.3 {DB in kHz with lower-case options} -body {
    set data [touchstone::read [file join $cases attenuator_db.s2p]]
    list [near {2.7e9} [dict get $data freq] 1e-3] \
         [near {{0.1 0.0}} [dict get $data s11]] \
         [near {{0.3535533906 0.3535533906}} [dict get $data s21]] \
         [near {{0.25 0.0}} [dict get $data s12]] \
         [near {{0.0 0.01}} [dict get $data s22]]
} -result {1 1 1 1 1}

test touchstone-2.4 {reference impedance defaults to 50 ohm} -body {
    dict get [touchstone::read [file join $cases default_z0.s2p]] z0
} -result 50.0

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test touchstone-3.1 {missing file fails} -body {
    touchstone::read [file join $cases no_such_file.s2p]
} -returnCodes error -match glob -result {touchstone: cannot open*}

test touchstone-3.2 {garbled number fails with its line} -body {
    touchstone::read [file join $cases garbled.s2p]
} -returnCodes error -match glob -result {*garbled.s2p:8: "0.5x" is not a number}

test touchstone-3.3 {line of seven columns fails} -body {
    touchstone::read [file join $cases short_line.s2p]
} -returnCodes error -match glob -result {*short_line.s2p:8: 7 columns*}

test touchstone-3.4 {option line and no data fails} -body {
    touchstone::read [file join $cases no_data.s2p]
} -returnCodes error -match glob -result {*no data}

test touchstone-3.5 {NaN fails} -body {
    touchstone::read [file join $cases nan.s2p]
} -returnCodes error -match glob -result {*"nan" is not a finite number}

test touchstone-3.6 {data without an option line fails} -body {
    touchstone::read [file join $cases no_option.s2p]
} -returnCodes error -match glob -result {*data before the option line}

test touchstone-3.7 {frequencies out of order fail} -body {
    touchstone::read [file join $cases descending.s2p]
} -returnCodes error -match glob -result {*does not ascend}

test touchstone-3.8 {Y parameters fail} -body {
    touchstone::read [file join $cases y_params.s2p]
} -returnCodes error -match glob -result {*only S parameters*}

cleanupTests
