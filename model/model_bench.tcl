# ---------------------------------------------------------------------------
# model_bench.tcl
# Model fit, agreement and temperature sweep at one corner
# ---------------------------------------------------------------------------
# Usage: tclsh model/model_bench.tcl, from the project root, with the
# SIGNOFF_ variables of a command bench set.

set root [file normalize [pwd]]
source [file join $root scripts touchstone.tcl]
source [file join $root scripts sparam.tcl]
source [file join $root model model.tcl]
source [file join $root model decks.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# Cell simulations over the sweep's 2 to 4.5 GHz, every fifth point fitted, so
# that the sweep outside the band interpolates the fit
set cell_freqs    {51 2e9 4.5e9}
set fit_stride    5
set step_freq     3.1e9
set band_freqs    {41 2.7e9 3.5e9}

# RMS error over the temperature range at 6 points, 25 C apart
set sweep_temps   {-40 -15 10 35 60 85}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc main {} {
    global root cell_freqs fit_stride step_freq band_freqs sweep_temps

    set folder  [file normalize [environment SIGNOFF_DIR]]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set corner  [environment SIGNOFF_CORNER]
    set temp    [model::number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]

    # The second fit is at -40 C, where Ron is least and the RMS error
    # peaks, so the worst case is fitted and not extrapolated. A corner
    # already at -40 C takes 85 C.
    set other [expr {$temp <= -40.0 ? 85.0 : -40.0}]
    set temps [list $temp $other]

    # -----------------------------------------------------------------------
    # Model compiled into the run folder
    # -----------------------------------------------------------------------
    set osdi [file join $folder crustep.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model crustep.va] -o $osdi >& [file join $folder openvaf.log]}]
            || ![file exists $osdi]} {
        error "openvaf did not compile model/crustep.va, see [file join $folder openvaf.log]"
    }

    # rf_core drawn whole, checked before the fit so that a missing
    # extraction stops the bench at once
    set islands [decks::cell_islands $root]
    set drawn [decks::drawn_core [file join $root build merged rf_core.spice] \
        [concat {*}[dict values $islands]]]

    # -----------------------------------------------------------------------
    # Extracted cells alone, both states, both temperatures
    # -----------------------------------------------------------------------
    set diodes  [decks::island_diodes $root]
    set cells_folder [file join $folder cells]
    file delete -force $cells_folder

    set measured {}
    foreach {cell topology} $decks::cells {
        set numbers [dict get $islands $cell]
        set ports [decks::port_count $netlist $cell]
        if {$ports != 6 + 2 * [llength $numbers]} {
            error "$cell has $ports ports in the netlist, rf_core gives it [expr {6 + 2 * [llength $numbers]}]"
        }
        foreach t $temps {
            set tag [decks::tag $t]
            decks::run $cells_folder ${cell}_$tag \
                [decks::cell_deck $cell $numbers $diodes $header $netlist $t $cell_freqs]
            set states {}
            foreach state {0 1} {
                lappend states [touchstone::read [file join $cells_folder ${cell}_${tag}_$state.s2p]]
            }
            dict set measured $cell $t $states
        }
    }

    set bias {}
    foreach t $temps {
        set output [decks::run $cells_folder bias_[decks::tag $t] \
            [decks::bias_deck [decks::bias_device $root] $header $t]]
        dict set bias $t [decks::bias_resistance $output]
    }

    # -----------------------------------------------------------------------
    # Fit, corner temperature first
    # -----------------------------------------------------------------------
    puts "Cell fits at $corner, [format %g $temp] and [format %g $other] C"
    puts [format "%-12s %6s %10s %12s" cell "T (C)" iterations "fit (dB)"]
    set models {}
    foreach {cell topology} $decks::cells {
        set opening {}
        set prior $model::prior
        set fitted {}
        foreach t $temps {
            set states [dict get $measured $cell $t]
            set thinned [lmap data $states {model::thin $data $fit_stride}]
            set result [model::fit $topology $thinned $opening $prior]
            set opening [dict get $result values]
            set prior $model::follow
            dict set fitted $t $opening
            puts [format "%-12s %6g %10d %12.5f" $cell $t [dict get $result iterations] \
                [model::residual_db $topology $states $opening]]
        }
        set parameters [model::temperature_model \
            [dict get $fitted $temp] $temp [dict get $fitted $other] $other]
        dict set models $cell [list $topology $parameters]
    }

    set r1 [dict get $bias $temp]
    set r2 [dict get $bias $other]
    set rbias [expr {$r1 + ($r2 - $r1) * (27.0 - $temp) / ($other - $temp)}]
    set rbias_tc [expr {($r2 - $r1) / ($other - $temp) / $rbias}]
    puts [format "rf_core node bias resistor %.1f ohm at 27 C, tc %.3e/K" $rbias $rbias_tc]

    set parameters [file join $folder model_parameters.spice]
    model::write_models $parameters $models [list $rbias $rbias_tc] \
        "Cell models fitted at corner $corner from the extracted cells at [format %g $temp] and [format %g $other] C"
    model::read_models $parameters [dict keys $models]

    # -----------------------------------------------------------------------
    # Compiled model of each cell against its extracted cell
    # -----------------------------------------------------------------------
    set model_folder [file join $folder model]
    file delete -force $model_folder
    set fit_error 0.0
    foreach {cell topology} $decks::cells {
        foreach t $temps {
            set tag [decks::tag $t]
            decks::run $model_folder cell_${cell}_$tag \
                [decks::model_cell_deck $cell $osdi $parameters $t $cell_freqs]
            foreach state {0 1} data [dict get $measured $cell $t] {
                set fitted [touchstone::read [file join $model_folder model_${cell}_${tag}_$state.s2p]]
                set difference [model::largest_difference \
                    [model::attenuations [dict get $fitted s21]] \
                    [model::attenuations [dict get $data s21]]]
                set fit_error [expr {max($fit_error, $difference)}]
            }
        }
    }
    puts [format "fit_error_db = %.4f" $fit_error]

    # -----------------------------------------------------------------------
    # Model against rf_core extracted whole, and against the cells' cascade
    # -----------------------------------------------------------------------
    set core_folder [file join $folder core]
    file delete -force $core_folder
    decks::run $core_folder core_sparam [decks::drawn_core_deck $root $header $drawn]
    set core [decks::attenuations_at [decks::read_states $core_folder] $step_freq]

    set cascade_folder [file join $folder cascade]
    file delete -force $cascade_folder
    decks::run $cascade_folder core_sparam [decks::core_deck $root $header $netlist]
    set cascade [decks::attenuations_at [decks::read_states $cascade_folder] $step_freq]

    set modelled_folder [file join $folder modelled]
    file delete -force $modelled_folder
    decks::run $modelled_folder modelled \
        [decks::model_deck $root $osdi $parameters $temp $band_freqs 0]
    set modelled [decks::attenuations_at [decks::read_states $modelled_folder] $step_freq]

    puts ""
    puts "Attenuation at [format %g [expr {$step_freq / 1e9}]] GHz, 50 ohm at the core's edge"
    puts [format "%5s %12s %12s %12s %12s %12s" state "core (dB)" "cells (dB)" "model (dB)" \
        "to core" "to cells"]
    for {set state 0} {$state < 16} {incr state} {
        set a [lindex $core $state]
        set b [lindex $cascade $state]
        set c [lindex $modelled $state]
        puts [format "%5d %12.4f %12.4f %12.4f %+12.4f %+12.4f" $state $a $b $c \
            [expr {$c - $a}] [expr {$c - $b}]]
    }
    puts [format "model_error_db = %.4f" [model::largest_difference $modelled $core]]
    puts [format "cascade_error_db = %.4f" [model::largest_difference $modelled $cascade]]

    # -----------------------------------------------------------------------
    # RMS attenuation error over the temperature range, pads and lines
    # -----------------------------------------------------------------------
    puts ""
    puts "Model between pads and lines, 2.7 to 3.5 GHz"
    puts [format "%6s %14s %12s" "T (C)" "RMS error (dB)" "at (GHz)"]
    set rms {}
    foreach t $sweep_temps {
        set run_folder [file join $folder sweep_[decks::tag $t]]
        file delete -force $run_folder
        decks::run $run_folder sparam [decks::model_deck $root $osdi $parameters $t $band_freqs 1]
        set figures [sparam::figures [decks::read_states $run_folder]]
        dict set rms $t [dict get $figures rms_atten_error_db]
        puts [format "%6g %14.4f %12.3f" $t [dict get $figures rms_atten_error_db] \
            [expr {[dict get $figures rms_atten_error_freq] / 1e9}]]
    }
    lassign [model::worst $rms] worst_temp worst
    puts [format "worst at %g C" $worst_temp]
    puts [format "rms_atten_error_db = %.4f" $worst]
}

if {[catch {main} message]} {
    puts stderr "model_bench: $message"
    exit 1
}
