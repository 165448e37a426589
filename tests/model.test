# ---------------------------------------------------------------------------
# model.test
# Tests of the model's networks, fit and parameter file
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts touchstone.tcl]
source [file join $root scripts sparam.tcl]
source [file join $root model model.tcl]
source [file join $root model decks.tcl]

# Elements of tests/cases/model_bridged_t.spice and model_switched_t.spice
set known(bridged_t) {
    ra 50 rb 63 rs 43 cph 100e-15 ron_se 6 coff_se 12e-15 cj_se 143e-15
    rbody_se 1900 ron_sh 5.5 coff_sh 93e-15 cin 56e-15 cout 49e-15
}
set known(switched_t) {
    r1 5 r2 200 cph 38e-15 ron_se 3.7 coff_se 72e-15 cj_se 82e-15
    rbody_se 5300 ron_sh 23 coff_sh 47e-15 cin 40e-15 cout 40e-15
}

proc states {topology} {
    global cases
    return [lmap bit {0 1} {touchstone::read [file join $cases model_${topology}_$bit.s2p]}]
}

# Largest complex difference of the model against both states
proc evaluator_error {topology values} {
    set worst 0.0
    foreach data [states $topology] bit {0 1} {
        set model [model::sparams $topology $bit $values [dict get $data freq]]
        foreach key {s11 s21 s12 s22} column $model {
            foreach a $column b [dict get $data $key] {
                set worst [expr {max($worst, hypot([lindex $a 0] - [lindex $b 0],
                                                   [lindex $a 1] - [lindex $b 1]))}]
            }
        }
    }
    return $worst
}

# 1 for each fitted value within tolerance of its known value
proc within {fitted topology names {tolerance 0.02}} {
    global known
    set result {}
    foreach name $names {
        set ratio [expr {[dict get $fitted $name] / [dict get $known($topology) $name]}]
        lappend result [expr {abs($ratio - 1.0) <= $tolerance}]
    }
    return $result
}

# Scratch folders go under TMPDIR and are removed at the end
set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        crustep_model_[pid]]
file delete -force $base
file mkdir $base

proc scratch {name} {
    set folder [file join $::base $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Networks against ngspice
# ---------------------------------------------------------------------------

test model-1.1 {bridged T of known elements matches ngspice in both states} -body {
    expr {[evaluator_error bridged_t $known(bridged_t)] < 1e-6}
} -result 1

test model-1.2 {switched T of known elements matches ngspice in both states} -body {
    expr {[evaluator_error switched_t $known(switched_t)] < 1e-6}
} -result 1

test model-1.3 {a doubled bridge resistor is seen} -body {
    expr {[evaluator_error bridged_t [dict replace $known(bridged_t) rb 126]] > 1e-2}
} -result 1

test model-1.4 {states swapped are seen} -body {
    set values $known(switched_t)
    set data [states switched_t]
    set model [model::sparams switched_t 1 $values [dict get [lindex $data 0] freq]]
    set reference_s21 [lindex [dict get [lindex $data 0] s21] 0]
    set model_s21 [lindex $model 1 0]
    expr {abs([sparam::db $reference_s21] - [sparam::db $model_s21]) > 1.0}
} -result 1

test model-1.5 {an unknown topology or a bit of 2 fails} -body {
    list [catch {model::elements pi_pad 0} a] $a [catch {model::elements bridged_t 2} b] $b
} -result {1 {model: unknown topology "pi_pad"} 1 {model: bit "2" is neither 0 nor 1}}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

test model-2.1 {fit recovers the resistors of a bridged T} -body {
    set fitted [dict get [model::fit bridged_t [states bridged_t]] values]
    within $fitted bridged_t {ra rb ron_se rbody_se}
} -result {1 1 1 1}

test model-2.2 {fit recovers the shunt arm and the series coupling of a bridged T} -body {
    set fitted [dict get [model::fit bridged_t [states bridged_t]] values]
    set shunt [expr {[dict get $fitted rs] + [dict get $fitted ron_sh]}]
    set coupling [expr {[dict get $fitted coff_se] + [dict get $fitted cj_se] / 2.0}]
    list [expr {abs($shunt / 48.5 - 1.0) < 0.02}] [expr {abs($coupling / 83.5e-15 - 1.0) < 0.02}]
} -result {1 1}

test model-2.3 {fit recovers the resistors of a switched T} -body {
    set fitted [dict get [model::fit switched_t [states switched_t]] values]
    within $fitted switched_t {r1 r2 ron_se ron_sh}
} -result {1 1 1 1}

test model-2.4 {fitted switched T reproduces |S21| within 0.002 dB} -body {
    set states [states switched_t]
    set fitted [dict get [model::fit switched_t $states] values]
    expr {[model::residual_db switched_t $states $fitted] < 0.002}
} -result 1

test model-2.5 {states given in the wrong order fit worse by far} -body {
    set states [states switched_t]
    set swapped [list [lindex $states 1] [lindex $states 0]]
    set result [model::fit switched_t $swapped $known(switched_t)]
    expr {[model::residual_db switched_t $swapped [dict get $result values]] > 0.1}
} -result 1

test model-2.6 {one state alone fails} -body {
    model::fit switched_t [lrange [states switched_t] 0 0]
} -returnCodes error -result {model: 1 states, a cell has 2}

test model-2.7 {states on different grids fail} -body {
    lassign [states switched_t] reference attenuation
    model::fit switched_t [list [model::thin $reference 2] $attenuation]
} -returnCodes error -result {model: the two states are on different frequency grids}

test model-2.8 {a garbled Touchstone file fails before the fit} -body {
    touchstone::read [file join $cases garbled.s2p]
} -returnCodes error -match glob -result {touchstone: *}

test model-2.9 {a state without S21 fails} -body {
    lassign [states switched_t] reference attenuation
    model::fit switched_t [list $reference [dict remove $attenuation s21]]
} -returnCodes error -result {model: state 1 has no s21}

# ---------------------------------------------------------------------------
# Temperature coefficients
# ---------------------------------------------------------------------------

test model-3.1 {coefficients from 27 and 85 C} -body {
    set model [model::temperature_model {ra 50.0 cph 1e-13} 27 {ra 55.8 cph 0.9e-13} 85]
    list [format %.6f [lindex [dict get $model ra] 0]] [format %.6f [lindex [dict get $model ra] 1]] \
         [format %.4e [lindex [dict get $model cph] 0]] [format %.6f [lindex [dict get $model cph] 1]]
} -result {50.000000 0.002000 1.0000e-13 -0.001724}

test model-3.2 {coefficients from 85 and -40 C, given in either order} -body {
    set first [model::temperature_model {ron_se 6.0} 85 {ron_se 4.0} -40]
    set second [model::temperature_model {ron_se 4.0} -40 {ron_se 6.0} 85]
    list [format %.4f [lindex [dict get $first ron_se] 0]] [format %.6f [lindex [dict get $first ron_se] 1]] \
         [expr {$first eq $second}]
} -result {5.0720 0.003155 1}

test model-3.3 {a value that reaches zero within -40 to 85 C fails} -body {
    model::temperature_model {rbody_se 100.0} 27 {rbody_se 1000.0} 85
} -returnCodes error -match glob -result {model: rbody_se is not positive at -40.0 C*}

test model-3.4 {both fits at one temperature fail} -body {
    model::temperature_model {ra 50.0} 27 {ra 51.0} 27
} -returnCodes error -result {model: both fits are at 27 C}

test model-3.5 {a parameter missing at the second temperature fails} -body {
    model::temperature_model {ra 50.0 rb 60.0} 27 {ra 51.0} 85
} -returnCodes error -result {model: rb is missing at 85 C}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

proc sample_models {} {
    global known
    set models {}
    foreach {cell topology} {cell_6db bridged_t cell_1p5db switched_t} {
        set parameters [dict map {name value} $known($topology) {list $value 1e-3}]
        dict set models $cell [list $topology $parameters]
    }
    return $models
}

test model-4.1 {parameter file reads back as written} -body {
    set path [file join [scratch file] model_parameters.spice]
    model::write_models $path [sample_models] {19996.7 -1.4e-5} "test models"
    set read [model::read_models $path {cell_6db cell_1p5db}]
    list [dict get $read bias] \
         [lindex [dict get $read models cell_6db] 0] \
         [lindex [dict get $read models cell_1p5db] 0] \
         [dict get [lindex [dict get $read models cell_6db] 1] rb]
} -result {{19996.7 -1.4e-5} bridged_t switched_t {63.0 0.001}}

test model-4.2 {a missing cell fails} -body {
    set path [file join [scratch missing] model_parameters.spice]
    model::write_models $path [sample_models] {20000 0} "test models"
    model::read_models $path {cell_6db cell_3db}
} -returnCodes error -match glob -result {model: * has no model of cell_3db}

test model-4.3 {a missing parameter fails} -body {
    set path [file join [scratch short] model_parameters.spice]
    model::write_models $path [sample_models] {20000 0} "test models"
    set text [string map {"+ cout " "* cout "} [read [set channel [open $path]]]]
    close $channel
    model::read_models [write_text $path $text] {cell_6db}
} -returnCodes error -match glob -result {model: *: cell_6db has no cout}

test model-4.4 {a garbled value fails} -body {
    model::read_models [file join $cases model_parameters_garbled.spice] {cell_6db}
} -returnCodes error -match glob -result {model: *:9: "5.0e+0x1" is not a finite number}

test model-4.5 {a negative value fails} -body {
    set path [file join [scratch negative] model_parameters.spice]
    set models [sample_models]
    dict set models cell_6db [list bridged_t [dict replace [lindex [dict get $models cell_6db] 1] rs {-43 0}]]
    model::write_models $path $models {20000 0} "test models"
    model::read_models $path {cell_6db}
} -returnCodes error -match glob -result {model: *: cell_6db has rs of -43.0}

test model-4.6 {an absent file fails} -body {
    model::read_models [file join $cases no_such_file.spice] {cell_6db}
} -returnCodes error -match glob -result {model: cannot open *}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test model-5.1 {largest difference takes the sign off, in either order} -body {
    list [model::largest_difference {1.0 2.0 3.0} {1.1 2.0 2.7}] \
         [model::largest_difference {1.1 2.0 2.7} {1.0 2.0 3.0}] \
         [model::largest_difference {3.0 2.0 1.0} {2.7 2.0 1.1}]
} -result {0.2999999999999998 0.2999999999999998 0.2999999999999998}

test model-5.2 {lists of unequal length fail} -body {
    model::largest_difference {1.0 2.0} {1.0}
} -returnCodes error -result {model: lists of 2 and 1 values can't be compared}

test model-5.3 {a garbled value fails} -body {
    model::largest_difference {1.0 x} {1.0 2.0}
} -returnCodes error -result {model: value: "x" is not a finite number}

test model-5.4 {worst takes the largest value, in either order} -body {
    list [model::worst {-40 0.30 85 0.20}] [model::worst {85 0.20 -40 0.30}]
} -result {{-40 0.3} {-40 0.3}}

test model-5.5 {worst of nothing fails} -body {
    model::worst {}
} -returnCodes error -result {model: no values to take the worst of}

# Sixteen states on a grid, state s at 1 + 0.75 s dB plus the given error
# of state 15 at each point
proc stepped_states {freqs errors} {
    set states {}
    for {set s 0} {$s < 16} {incr s} {
        set s21 {}
        foreach f $freqs error $errors {
            set atten [expr {1.0 + 0.75 * $s + ($s == 15 ? $error : 0.0)}]
            lappend s21 [list [expr {pow(10.0, -$atten / 20.0)}] 0.0]
        }
        lappend states [dict create freq $freqs s21 $s21]
    }
    return $states
}

test model-5.6 {RMS error at each frequency from one state's error} -body {
    set pairs [model::rms_by_freq [stepped_states {2e9 3e9} {0.0 0.6}]]
    list [lindex $pairs 0] [format %.6f [lindex $pairs 1]] \
         [lindex $pairs 2] [format %.6f [lindex $pairs 3]]
} -result {2e9 0.000000 3e9 0.154919}

test model-5.7 {states on different grids fail} -body {
    set states [stepped_states {2e9 3e9} {0.0 0.0}]
    lset states 7 [dict replace [lindex $states 7] freq {2e9 3.1e9}]
    model::rms_by_freq $states
} -returnCodes error -result {model: the states are on different frequency grids}

test model-5.8 {band edges around the centre, rising either way} -body {
    set dip {2.0e9 0.60 2.1e9 0.40 2.2e9 0.30 2.3e9 0.45 2.4e9 0.70}
    set tilt {2.0e9 0.45 2.1e9 0.40 2.2e9 0.30 2.3e9 0.52 2.4e9 0.20}
    list [model::band_edges $dip 2.2e9 0.5] [model::band_edges $tilt 2.2e9 0.5]
} -result {{2.1e9 2.3e9 0 0} {2.0e9 2.2e9 1 0}}

test model-5.9 {band edges at both ends of the sweep, and a miss at the centre} -body {
    list [model::band_edges {2.0e9 0.1 2.1e9 0.2 2.2e9 0.1} 2.1e9 0.5] \
         [model::band_edges {2.0e9 0.1 2.1e9 0.6 2.2e9 0.1} 2.1e9 0.5]
} -result {{2.0e9 2.2e9 1 1} {2.1e9 2.1e9 0 0}}

test model-5.10 {band edges without a point at the centre fail} -body {
    model::band_edges {2.0e9 0.1 2.2e9 0.1} 2.1e9 0.5
} -returnCodes error -result {model: no sweep point at 2.1e9 Hz}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test model-6.1 {islands of each cell from rf_core} -body {
    decks::cell_islands $root
} -result {cell_6db {1 2 3 4} cell_3db {5 6 7} cell_1p5db {8 9 10} cell_0p75db {11 12 13}}

test model-6.2 {every island has both diodes in crustep_rf} -body {
    set diodes [decks::island_diodes $root]
    list [lsort -integer [dict keys $diodes]] [dict get $diodes 12 dn]
} -result {{1 2 3 4 5 6 7 8 9 10 11 12 13} {XDdn12 0 dnw12 sky130_fd_pr__model__parasitic__diode_ps2dn area=95.87 perim=39.32}}

test model-6.3 {bias resistance read from the bias deck's output} -body {
    decks::bias_resistance "Circuit: x\nbias_resistance 1.99967e+04\n"
} -result 1.99967e+04

test model-6.4 {a bias deck that printed nothing fails} -body {
    decks::bias_resistance "Circuit: x\nbias_resistance nan\n"
} -returnCodes error -result {decks: the bias deck printed no positive resistance}

test model-6.5 {temperature tags} -body {
    lmap t {-40 27 85 -2.5} {decks::tag $t}
} -result {m40c 27c 85c m2p5c}

test model-6.6 {a flat core whose head lists both junctions of every island is taken} -body {
    set path [file join $cases model_drawn_core.spice]
    expr {[decks::drawn_core $path {1 2}] eq $path}
} -result 1

test model-6.7 {a flat core that lacks an island's dropped junctions fails} -body {
    decks::drawn_core [file join $cases model_drawn_core.spice] {1 2 3}
} -returnCodes error -match glob -result {*does not list the dnw3-pw3 capacitor as dropped}

test model-6.8 {a flat core that still holds a junction capacitor fails} -body {
    decks::drawn_core [file join $cases model_drawn_core_double.spice] {1 2}
} -returnCodes error -match glob -result {*still holds a dnw2-vss capacitor}

test model-6.9 {a missing flat core fails} -body {
    decks::drawn_core [file join $cases no_such_core.spice] {1 2}
} -returnCodes error -match glob -result {decks: no extraction of rf_core at *}

test model-6.10 {the drawn core's deck swaps the cascade for the flat core and keeps the rest} -body {
    set core [file join $cases model_drawn_core.spice]
    set drawn [split [decks::drawn_core_deck $root header.spice $core] \n]
    set cascade [split [decks::core_deck $root header.spice cells.spice] \n]
    set rf_core {^\.include .*/spice/rf_core\.spice$}
    list [lrange $drawn 1 1] [llength [lsearch -all -regexp $drawn $rf_core]] \
        [expr {".include $core" in $drawn}] [llength [lsearch -all -regexp $cascade $rf_core]] \
        [expr {[lsearch -all -inline -regexp $drawn {^(X|V|\+|\.nodeset)}]
               eq [lsearch -all -inline -regexp $cascade {^(X|V|\+|\.nodeset)}]}]
} -result {{{.include header.spice}} 0 1 1 1}

test model-6.11 {a core bench without its rf_core include fails} -body {
    set folder [scratch bench_root]
    file mkdir [file join $folder benches]
    write_text [file join $folder benches core_sparam.sp] "title\n.include \$ROOT/spice/crustep_rf.spice\n.end\n"
    decks::drawn_core_deck $folder header.spice core.spice
} -returnCodes error -result {decks: benches/core_sparam.sp has no single .include of spice/rf_core.spice}

# ---------------------------------------------------------------------------
# Compiled model against the fit's networks
# ---------------------------------------------------------------------------

test model-7.1 {crustep.va gives the fit's S-parameters at 85 C} -body {
    set folder [scratch compiled]
    set osdi [file join $folder crustep.osdi]
    exec openvaf [file join $root model crustep.va] -o $osdi >& [file join $folder openvaf.log]

    # Known values at 27 C, each with a coefficient of its own sign
    set models {}
    set expected {}
    foreach {cell topology} {cell_6db bridged_t cell_1p5db switched_t} {
        set parameters {}
        set at_85 {}
        set sign 1
        dict for {name value} $known($topology) {
            set tc [expr {$sign * 2e-3}]
            dict set parameters $name [list $value $tc]
            dict set at_85 $name [expr {$value * (1.0 + $tc * 58.0)}]
            set sign [expr {-$sign}]
        }
        dict set models $cell [list $topology $parameters]
        dict set expected $cell [list $topology $at_85]
    }
    set path [file join $folder model_parameters.spice]
    model::write_models $path $models {20000 0} "test models"

    set worst 0.0
    dict for {cell entry} $expected {
        lassign $entry topology values
        decks::run $folder $cell [decks::model_cell_deck $cell $osdi $path 85 {9 2.7e9 3.5e9}]
        foreach bit {0 1} {
            set data [touchstone::read [file join $folder model_${cell}_85c_$bit.s2p]]
            set model [model::sparams $topology $bit $values [dict get $data freq]]
            foreach key {s11 s21 s22} column [list [lindex $model 0] [lindex $model 1] [lindex $model 3]] {
                foreach a $column b [dict get $data $key] {
                    set worst [expr {max($worst, hypot([lindex $a 0] - [lindex $b 0],
                                                       [lindex $a 1] - [lindex $b 1]))}]
                }
            }
        }
    }
    expr {$worst < 1e-6}
} -result 1

file delete -force $base
cleanupTests
