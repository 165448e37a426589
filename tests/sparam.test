# ---------------------------------------------------------------------------
# sparam.test
# Tests of the attenuation and phase error figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts touchstone.tcl]
source [file join $here .. scripts sparam.tcl]

# Fixed digits, with negative zero shown as zero
proc rounded {value {digits 6}} {
    set text [format %.${digits}f $value]
    if {$text == 0} {
        set text [format %.${digits}f 0.0]
    }
    return $text
}

proc rounded_list {values {digits 6}} {
    set result {}
    foreach value $values {
        lappend result [rounded $value $digits]
    }
    return $result
}

proc polar {db deg} {
    set magnitude [expr {pow(10.0, $db / 20.0)}]
    set angle [expr {$deg * acos(-1.0) / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# ---------------------------------------------------------------------------
# State sets
# ---------------------------------------------------------------------------

# Grid with one point below and one above the band
set grid {2.5e9 2.7e9 3.1e9 3.5e9 3.7e9}

# Exact steps on a sloped insertion loss: A = 1.0 + 0.1 dB/GHz from 2.7 GHz,
# phase -10 deg/GHz in every state, S11 at -20 dB and S22 at -26 dB
proc ideal_set {} {
    global grid
    set states {}
    for {set s 0} {$s < 16} {incr s} {
        set atten {}
        set phase {}
        set s11 {}
        set s22 {}
        foreach f $grid {
            lappend atten [expr {1.0 + 0.1 * ($f - 2.7e9) / 1e9 + 0.75 * $s}]
            lappend phase [expr {-10.0 * $f / 1e9}]
            lappend s11 -20.0
            lappend s22 -26.0
        }
        lappend states [dict create atten $atten phase $phase s11 $s11 s22 $s22]
    }
    return $states
}

# Change one entry of a state at a grid point
proc nudge {states state key point delta} {
    set data [lindex $states $state]
    set values [dict get $data $key]
    lset values $point [expr {[lindex $values $point] + $delta}]
    dict set data $key $values
    lset states $state $data
    return $states
}

proc setto {states state key point value} {
    set data [lindex $states $state]
    set values [dict get $data $key]
    lset values $point $value
    dict set data $key $values
    lset states $state $data
    return $states
}

# Touchstone-style dicts from a state set
proc to_dicts {states} {
    global grid
    set result {}
    foreach data $states {
        set s11 {}
        set s21 {}
        set s22 {}
        foreach a [dict get $data atten] p [dict get $data phase] \
                r1 [dict get $data s11] r2 [dict get $data s22] {
            lappend s21 [polar [expr {-$a}] $p]
            lappend s11 [polar $r1 30.0]
            lappend s22 [polar $r2 -30.0]
        }
        lappend result [dict create z0 50.0 freq $grid s11 $s11 s21 $s21 s12 $s21 s22 $s22]
    }
    return $result
}

proc figures_of {states args} {
    return [sparam::figures [to_dicts $states] {*}$args]
}

# ---------------------------------------------------------------------------
# Complex helpers
# ---------------------------------------------------------------------------

test sparam-1.1 {S21 of 0.5 is -6.0206 dB} -body {
    list [rounded [sparam::db {0.5 0.0}] 4] [rounded [sparam::db {0.0 -0.5}] 4]
} -result {-6.0206 -6.0206}

test sparam-1.2 {phase takes atan2 of im over re} -body {
    rounded_list [list [sparam::phase_deg {0.0 1.0}] [sparam::phase_deg {0.0 -1.0}] \
                       [sparam::phase_deg {-1.0 1.0}] [sparam::phase_deg {1.0 -1.0}]] 3
} -result {90.000 -90.000 135.000 -45.000}

test sparam-1.3 {wrap to -180 to 180 deg} -body {
    rounded_list [list [sparam::wrap_deg 190] [sparam::wrap_deg -190] [sparam::wrap_deg 10] \
                       [sparam::wrap_deg 359] [sparam::wrap_deg 765]] 3
} -result {-170.000 170.000 10.000 -1.000 45.000}

test sparam-1.4 {zero magnitude fails} -body {
    sparam::db {0.0 0.0}
} -returnCodes error -match glob -result {*magnitude of zero*}

test sparam-1.5 {garbled complex number fails} -body {
    sparam::db {0.5}
} -returnCodes error -match glob -result {*is not a complex number*}

# ---------------------------------------------------------------------------
# Step errors at one frequency
# ---------------------------------------------------------------------------

set exact {}
for {set s 0} {$s < 16} {incr s} {
    lappend exact [expr {1.2 + 0.75 * $s}]
}

test sparam-2.1 {exact steps give zero error} -body {
    list [rounded_list [sparam::step_errors $exact]] [rounded [sparam::rms_error $exact]]
} -result [list [lrepeat 16 0.000000] 0.000000]

test sparam-2.2 {one state 0.3 dB high gives sqrt(0.09/15)} -body {
    set attens [lreplace $exact 5 5 [expr {[lindex $exact 5] + 0.3}]]
    list [rounded_list [sparam::step_errors $attens] 3] [rounded [sparam::rms_error $attens]]
} -result [list {0.000 0.000 0.000 0.000 0.000 0.300 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000} 0.077460]

test sparam-2.3 {last state 0.3 dB low gives a negative error} -body {
    set attens [lreplace $exact 15 15 [expr {[lindex $exact 15] - 0.3}]]
    list [rounded [lindex [sparam::step_errors $attens] 15] 3] [rounded [sparam::rms_error $attens]]
} -result {-0.300 0.077460}

test sparam-2.4 {errors are referred to state 0, not to ideal steps} -body {
    set attens [lreplace $exact 0 0 [expr {[lindex $exact 0] + 0.3}]]
    rounded [sparam::rms_error $attens]
} -result 0.300000

test sparam-2.5 {step size is taken from the argument} -body {
    set attens {}
    for {set s 0} {$s < 16} {incr s} {
        lappend attens [expr {1.5 * $s}]
    }
    list [rounded [sparam::rms_error $attens 1.5]] [rounded [sparam::rms_error $attens] 4]
} -result {0.000000 6.8191}

test sparam-2.6 {fifteen attenuations fail} -body {
    sparam::step_errors [lrange $exact 0 14]
} -returnCodes error -match glob -result {*15 attenuations, expected 16}

test sparam-2.7 {NaN attenuation fails} -body {
    sparam::rms_error [lreplace $exact 3 3 nan]
} -returnCodes error -match glob -result {*"nan" is not a finite number}

# ---------------------------------------------------------------------------
# Figures over the band
# ---------------------------------------------------------------------------

test sparam-3.1 {exact set gives zero errors and the sloped loss} -body {
    set result [figures_of [ideal_set]]
    list [rounded [dict get $result rms_atten_error_db]] \
         [rounded [dict get $result rms_phase_error_deg]] \
         [rounded [dict get $result il_ref_3g5_db]] \
         [rounded [dict get $result s11_max_db] 3] \
         [rounded [dict get $result s22_max_db] 3] \
         [rounded_list [dict get $result step_error_db] 3] \
         [dict get $result step_error_freq]
} -result [list 0.000000 0.000000 1.080000 -20.000 -26.000 [lrepeat 16 0.000] 3.1e9]

test sparam-3.2 {worst frequency at the band's first point} -body {
    set states [nudge [ideal_set] 7 atten 1 0.3]
    set states [nudge $states 7 atten 3 0.2]
    set result [figures_of $states]
    list [rounded [dict get $result rms_atten_error_db]] [dict get $result rms_atten_error_freq]
} -result {0.077460 2.7e9}

test sparam-3.3 {worst frequency at the band's last point} -body {
    set states [nudge [ideal_set] 7 atten 1 0.2]
    set states [nudge $states 7 atten 3 0.3]
    set result [figures_of $states]
    list [rounded [dict get $result rms_atten_error_db]] [dict get $result rms_atten_error_freq]
} -result {0.077460 3.5e9}

test sparam-3.4 {points outside the band are left out} -body {
    set states [nudge [ideal_set] 3 atten 0 3.0]
    set states [nudge $states 3 atten 4 3.0]
    set states [setto $states 0 s11 0 -1.0]
    set states [setto $states 15 s22 4 -1.0]
    set result [figures_of $states]
    list [rounded [dict get $result rms_atten_error_db]] \
         [rounded [dict get $result s11_max_db] 3] [rounded [dict get $result s22_max_db] 3]
} -result {0.000000 -20.000 -26.000}

test sparam-3.5 {one state 10 deg off gives sqrt(100/15)} -body {
    set states [ideal_set]
    foreach point {0 1 2 3 4} {
        set states [nudge $states 9 phase $point 10.0]
    }
    rounded [dict get [figures_of $states] rms_phase_error_deg] 4
} -result 2.5820

test sparam-3.6 {phase differences wrap across 180 deg} -body {
    set states [ideal_set]
    set states [setto $states 0 phase 2 175.0]
    for {set s 1} {$s < 16} {incr s} {
        set states [setto $states $s phase 2 -175.0]
    }
    set result [figures_of $states]
    list [rounded [dict get $result rms_phase_error_deg] 4] [dict get $result rms_phase_error_freq]
} -result {10.0000 3.1e9}

test sparam-3.7 {worst phase at the first and at the last point} -body {
    set first [nudge [ideal_set] 2 phase 1 12.0]
    set first [nudge $first 2 phase 3 6.0]
    set last  [nudge [ideal_set] 2 phase 1 6.0]
    set last  [nudge $last 2 phase 3 12.0]
    set a [figures_of $first]
    set b [figures_of $last]
    list [rounded [dict get $a rms_phase_error_deg] 4] [dict get $a rms_phase_error_freq] \
         [rounded [dict get $b rms_phase_error_deg] 4] [dict get $b rms_phase_error_freq]
} -result {3.0984 2.7e9 3.0984 3.5e9}

test sparam-3.8 {worst S11 and S22 in the first state and in the last} -body {
    set first [setto [ideal_set] 0 s11 1 -5.0]
    set first [setto $first 15 s11 3 -7.0]
    set first [setto $first 0 s22 1 -8.0]
    set first [setto $first 15 s22 3 -9.0]
    set last  [setto [ideal_set] 0 s11 1 -7.0]
    set last  [setto $last 15 s11 3 -5.0]
    set last  [setto $last 0 s22 1 -9.0]
    set last  [setto $last 15 s22 3 -8.0]
    set a [figures_of $first]
    set b [figures_of $last]
    rounded_list [list [dict get $a s11_max_db] [dict get $a s22_max_db] \
                       [dict get $b s11_max_db] [dict get $b s22_max_db]] 3
} -result {-5.000 -8.000 -5.000 -8.000}

test sparam-3.9 {insertion loss is interpolated between points} -body {
    rounded [dict get [figures_of [ideal_set] 2.7e9 3.5e9 0.75 3.3e9] il_ref_3g5_db]
} -result 1.060000

test sparam-3.10 {step errors are taken at 3.1 GHz} -body {
    set states [nudge [ideal_set] 4 atten 2 0.3]
    set states [nudge $states 4 atten 1 -0.2]
    set states [nudge $states 11 atten 3 -0.2]
    rounded_list [dict get [figures_of $states] step_error_db] 3
} -result {0.000 0.000 0.000 0.000 0.300 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000}

test sparam-3.11 {reference state drift moves every step error} -body {
    set states [nudge [ideal_set] 0 atten 2 -0.1]
    set errors [rounded_list [dict get [figures_of $states] step_error_db] 3]
    list [lindex $errors 0] [lindex $errors 5] [lindex $errors 15]
} -result {0.000 0.100 0.100}

# ---------------------------------------------------------------------------
# Through Touchstone files
# ---------------------------------------------------------------------------

test sparam-4.1 {sixteen files with one state 0.3 dB high} -setup {
    set paths {}
    for {set s 0} {$s < 16} {incr s} {
        set atten [expr {2.0 + 0.75 * $s + ($s == 6 ? 0.3 : 0.0)}]
        set text "# GHz S DB R 50\n"
        foreach f {2.7 3.1 3.5} {
            append text "$f  -20 0  [expr {-$atten}] -45  [expr {-$atten}] -45  -25 0\n"
        }
        lappend paths [makeFile $text state_$s.s2p]
    }
} -body {
    set states {}
    foreach path $paths {
        lappend states [touchstone::read $path]
    }
    set result [sparam::figures $states]
    list [rounded [dict get $result rms_atten_error_db]] \
         [rounded [dict get $result il_ref_3g5_db]] \
         [rounded [dict get $result s11_max_db] 3] \
         [rounded [dict get $result s22_max_db] 3]
} -cleanup {
    foreach path $paths {
        removeFile $path
    }
} -result {0.077460 2.000000 -20.000 -25.000}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test sparam-5.1 {fifteen states fail} -body {
    sparam::figures [lrange [to_dicts [ideal_set]] 0 14]
} -returnCodes error -match glob -result {*15 states, expected 16}

test sparam-5.2 {states on different grids fail} -body {
    set dicts [to_dicts [ideal_set]]
    set data [lindex $dicts 8]
    dict set data freq {2.5e9 2.7e9 3.2e9 3.5e9 3.7e9}
    sparam::figures [lreplace $dicts 8 8 $data]
} -returnCodes error -match glob -result {*state 8 is at 3.2e9 Hz*}

test sparam-5.3 {no point in the band fails} -body {
    sparam::figures [to_dicts [ideal_set]] 4e9 5e9 0.75 3.5e9
} -returnCodes error -match glob -result {*no frequency point*}

test sparam-5.4 {reference frequency outside the data fails} -body {
    sparam::figures [to_dicts [ideal_set]] 2.7e9 3.5e9 0.75 4e9
} -returnCodes error -match glob -result {*fref * Hz is outside the data*}

test sparam-5.5 {zero S21 fails} -body {
    set dicts [to_dicts [ideal_set]]
    set data [lindex $dicts 15]
    dict set data s21 [lreplace [dict get $data s21] 2 2 {0.0 0.0}]
    sparam::figures [lreplace $dicts 15 15 $data]
} -returnCodes error -match glob -result {*magnitude of zero*}

test sparam-5.6 {state without S21 fails} -body {
    set dicts [to_dicts [ideal_set]]
    sparam::figures [lreplace $dicts 4 4 [dict remove [lindex $dicts 4] s21]]
} -returnCodes error -match glob -result {*state 4 has no s21}

cleanupTests
