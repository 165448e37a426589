# ---------------------------------------------------------------------------
# sparam_figures.tcl
# Small-signal figures from the sixteen Touchstone files
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/sparam_figures.tcl [DIR]
# DIR defaults to the run folder in SIGNOFF_DIR.

set here [file dirname [file normalize [info script]]]
source [file join $here run_folder.tcl]
source [file join $here touchstone.tcl]
source [file join $here sparam.tcl]

set folder [run_folder $argv sparam_figures]

set states {}
for {set code 0} {$code < 16} {incr code} {
    lappend states [touchstone::read [file join $folder state_$code.s2p]]
}
set figures [sparam::figures $states]

foreach name {rms_atten_error_db rms_phase_error_deg il_ref_3g5_db s11_max_db s22_max_db} {
    puts [format "%-20s = %.4f" $name [dict get $figures $name]]
}

# Worst points and step errors, for the datasheet
puts [format "worst frequencies: attenuation %.3f GHz, phase %.3f GHz" \
        [expr {[dict get $figures rms_atten_error_freq] / 1e9}] \
        [expr {[dict get $figures rms_phase_error_freq] / 1e9}]]
set errors [lmap error [dict get $figures step_error_db] {format %+.3f $error}]
puts "deviation from the ideal steps (dB) at [format %.3f [expr {[dict get $figures step_error_freq] / 1e9}]] GHz, codes 0 to 15: $errors"
