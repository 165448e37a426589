# ---------------------------------------------------------------------------
# crosscheck.test
# Tests of the scikit-rf cross-check of the RMS errors
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
set cases   [file join $here cases]

set pi [expr {acos(-1.0)}]

# Synthetic run folders go under TMPDIR, never into the checkout, and are
# removed when the file ends.
set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        crustep_crosscheck_[pid]]
file delete -force $base
file mkdir $base

proc scratch {name} {
    set folder [file join $::base $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Tcl figures piped into the cross-check, as in the bench's post command
proc pipeline {folder} {
    return [exec tclsh [file join $::scripts sparam_figures.tcl] $folder \
            | python3 [file join $::scripts sparam_crosscheck.py] $folder 2>@1]
}

# Cross-check alone, with the Tcl figures given as text
proc crosscheck {folder tcl} {
    return [exec python3 [file join $::scripts sparam_crosscheck.py] $folder << $tcl 2>@1]
}

proc figure {output name} {
    if {![regexp -line "^$name *= *(\\S+)" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc tcl_text {atten phase} {
    return "rms_atten_error_db   = $atten\nrms_phase_error_deg  = $phase\n"
}

# ---------------------------------------------------------------------------
# Synthetic states
# ---------------------------------------------------------------------------

# Grid with one point below and one above the band
set grid {2.5 2.7 3.1 3.5 3.7}

# Exact 0.75 dB steps on 2.0 dB with a phase slope of -20 deg/GHz. The
# offsets dict maps {state point} to {dB deg} added to that state's S21.
proc write_set {folder offsets} {
    global grid pi
    for {set state 0} {$state < 16} {incr state} {
        set text "! synthetic state $state\n# GHz S RI R 50\n"
        set point 0
        foreach f $grid {
            set atten [expr {2.0 + 0.75 * $state}]
            set phase [expr {-20.0 * $f}]
            if {[dict exists $offsets [list $state $point]]} {
                lassign [dict get $offsets [list $state $point]] extra_db extra_deg
                set atten [expr {$atten + $extra_db}]
                set phase [expr {$phase + $extra_deg}]
            }
            set magnitude [expr {pow(10.0, -$atten / 20.0)}]
            set angle [expr {$phase * $pi / 180.0}]
            set re [format %.12e [expr {$magnitude * cos($angle)}]]
            set im [format %.12e [expr {$magnitude * sin($angle)}]]
            append text "$f  0.1 0.02  $re $im  $re $im  0.05 -0.01\n"
            incr point
        }
        set channel [open [file join $folder state_$state.s2p] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# Every point of a state
proc whole_state {state extra_db extra_deg} {
    set offsets {}
    for {set point 0} {$point < 5} {incr point} {
        dict set offsets [list $state $point] [list $extra_db $extra_deg]
    }
    return $offsets
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test crosscheck-1.1 {exact steps agree at zero} -body {
    set folder [scratch exact]
    write_set $folder {}
    set output [pipeline $folder]
    list [figure $output skrf_rms_atten_error_db] [figure $output skrf_rms_phase_error_deg] \
         [regexp {agree within 0.001} $output]
} -result {0.0000 0.0000 1}

test crosscheck-1.2 {one state 0.3 dB high and another 10 deg late} -body {
    set folder [scratch offsets]
    write_set $folder [dict merge [whole_state 6 0.3 0.0] [whole_state 9 0.0 -10.0]]
    set output [pipeline $folder]
    list [figure $output skrf_rms_atten_error_db] [figure $output skrf_rms_phase_error_deg] \
         [figure $output rms_atten_error_db] [figure $output rms_phase_error_deg]
} -result {0.0775 2.5820 0.0775 2.5820}

test crosscheck-1.3 {errors are referred to state 0000} -body {
    set folder [scratch reference]
    write_set $folder [whole_state 0 0.3 5.0]
    set output [pipeline $folder]
    list [figure $output skrf_rms_atten_error_db] [figure $output skrf_rms_phase_error_deg]
} -result {0.3000 5.0000}

test crosscheck-1.4 {phase differences wrap across 180 deg} -body {
    set folder [scratch wrap]
    # state 0 at +175 deg and the others at -175 deg, 3.1 GHz
    set offsets [dict create {0 2} [list 0.0 [expr {175.0 + 62.0}]]]
    for {set state 1} {$state < 16} {incr state} {
        dict set offsets [list $state 2] [list 0.0 [expr {-175.0 + 62.0}]]
    }
    write_set $folder $offsets
    figure [pipeline $folder] skrf_rms_phase_error_deg
} -result 10.0000

test crosscheck-1.5 {points outside the band are left out} -body {
    set folder [scratch outside]
    write_set $folder [dict create {3 0} {3.0 40.0} {3 4} {3.0 40.0}]
    set output [pipeline $folder]
    list [figure $output skrf_rms_atten_error_db] [figure $output skrf_rms_phase_error_deg]
} -result {0.0000 0.0000}

test crosscheck-1.6 {worst point first in the band, then last} -body {
    set first [scratch first]
    write_set $first [dict create {7 1} {0.3 12.0} {7 3} {0.2 6.0}]
    set last [scratch last]
    write_set $last [dict create {7 1} {0.2 6.0} {7 3} {0.3 12.0}]
    set a [pipeline $first]
    set b [pipeline $last]
    list [figure $a skrf_rms_atten_error_db] [figure $a skrf_rms_phase_error_deg] \
         [figure $b skrf_rms_atten_error_db] [figure $b skrf_rms_phase_error_deg]
} -result {0.0775 3.0984 0.0775 3.0984}

# pad_6db.s2p is a matched 6.02 dB pad written by ngspice's wrs2p. Sixteen
# equal states miss every step: 0.75 sqrt(1240/15) dB.
test crosscheck-1.7 {sixteen copies of the ngspice pad} -body {
    set folder [scratch pad]
    for {set state 0} {$state < 16} {incr state} {
        file copy [file join $cases pad_6db.s2p] [file join $folder state_$state.s2p]
    }
    set output [crosscheck $folder [tcl_text 6.8191 0.0000]]
    list [figure $output skrf_rms_atten_error_db] [figure $output skrf_rms_phase_error_deg]
} -result {6.8191 0.0000}

# ---------------------------------------------------------------------------
# Disagreement with the Tcl figures
# ---------------------------------------------------------------------------

test crosscheck-2.1 {a difference of 0.0005 passes} -body {
    set folder [scratch near]
    write_set $folder [whole_state 6 0.3 0.0]
    regexp {agree within} [crosscheck $folder [tcl_text 0.0780 0.0005]]
} -result 1

test crosscheck-2.2 {attenuation error 0.002 dB apart fails} -body {
    crosscheck [file join $base near] [tcl_text 0.0795 0.0000]
} -returnCodes error -match glob -result {crosscheck: error: rms_atten_error_db is 0.07746 from scikit-rf and 0.0795 from Tcl*}

test crosscheck-2.3 {phase error 0.002 deg apart fails} -body {
    crosscheck [file join $base near] [tcl_text 0.0775 0.0020]
} -returnCodes error -match glob -result {crosscheck: error: rms_phase_error_deg is*}

test crosscheck-2.4 {a factor of 2 fails} -body {
    crosscheck [file join $base near] [tcl_text 0.1549 0.0000]
} -returnCodes error -match glob -result {*rms_atten_error_db is 0.07746*}

test crosscheck-2.5 {a missing Tcl figure fails} -body {
    crosscheck [file join $base near] "rms_atten_error_db   = 0.0775\n"
} -returnCodes error -match glob -result {*the Tcl figures lack rms_phase_error_deg*}

test crosscheck-2.6 {a garbled Tcl figure fails} -body {
    crosscheck [file join $base near] [tcl_text 0.0775x 0.0000]
} -returnCodes error -match glob -result {*rms_atten_error_db is "0.0775x", not a number*}

test crosscheck-2.7 {no Tcl output fails} -body {
    crosscheck [file join $base near] ""
} -returnCodes error -match glob -result {*the Tcl figures lack*}

test crosscheck-2.8 {a failed Tcl run fails the pipeline} -body {
    set folder [scratch tcl_fails]
    write_set $folder {}
    file copy -force [file join $cases garbled.s2p] [file join $folder state_4.s2p]
    pipeline $folder
} -returnCodes error -match glob -result {*crosscheck: error: the Tcl figures lack*}

# ---------------------------------------------------------------------------
# Missing and garbled Touchstone files
# ---------------------------------------------------------------------------

# A good set with one state replaced by a case file, or removed
proc spoiled {name state {case {}}} {
    set folder [scratch $name]
    write_set $folder {}
    set path [file join $folder state_$state.s2p]
    file delete $path
    if {$case ne ""} {
        file copy [file join $::cases $case] $path
    }
    return [crosscheck $folder [tcl_text 0.0000 0.0000]]
}

test crosscheck-3.1 {a missing state fails} -body {
    spoiled missing 15
} -returnCodes error -match glob -result {*cannot open *state_15.s2p*}

test crosscheck-3.2 {a garbled number fails} -body {
    spoiled garbled 7 garbled.s2p
} -returnCodes error -match glob -result {*scikit-rf cannot read *state_7.s2p*}

test crosscheck-3.3 {NaN fails} -body {
    spoiled nan 3 nan.s2p
} -returnCodes error -match glob -result {*state_3.s2p holds a value that is not a finite number*}

test crosscheck-3.4 {a line of seven columns fails} -body {
    spoiled short 2 short_line.s2p
} -returnCodes error -match glob -result {*scikit-rf cannot read *state_2.s2p*}

test crosscheck-3.5 {a file without data fails} -body {
    spoiled empty 0 no_data.s2p
} -returnCodes error -match glob -result {*state_0.s2p has no data*}

test crosscheck-3.6 {a file without an option line fails} -body {
    spoiled no_option 5 no_option.s2p
} -returnCodes error -match glob -result {*state_5.s2p has 0 option lines*}

test crosscheck-3.7 {falling frequencies fail} -body {
    spoiled descending 9 descending.s2p
} -returnCodes error -match glob -result {*state_9.s2p has a frequency that does not ascend*}

test crosscheck-3.8 {Y parameters fail} -body {
    spoiled y_params 11 y_params.s2p
} -returnCodes error -match glob -result {*state_11.s2p holds Y parameters*}

test crosscheck-3.9 {a 75 ohm reference fails} -body {
    spoiled ohms 12 attenuator_ma.s2p
} -returnCodes error -match glob -result {*state_12.s2p is referred to 75* ohm, not 50 ohm*}

test crosscheck-3.10 {a state on another grid fails} -body {
    spoiled grid 8 attenuator_ri.s2p
} -returnCodes error -match glob -result {*state 8 is on another frequency grid*}

test crosscheck-3.11 {no folder fails} -body {
    exec env -u SIGNOFF_DIR python3 [file join $scripts sparam_crosscheck.py] << [tcl_text 0 0] 2>@1
} -returnCodes error -match glob -result {*give the run folder, or set SIGNOFF_DIR*}

file delete -force $base
cleanupTests
