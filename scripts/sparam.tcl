# ---------------------------------------------------------------------------
# sparam.tcl
# Attenuation and phase errors over the sixteen states
# ---------------------------------------------------------------------------

namespace eval sparam {
    namespace export db phase_deg wrap_deg step_errors rms_error figures

    variable pi          [expr {acos(-1.0)}]
    variable state_count 16
}

# ---------------------------------------------------------------------------
# Complex numbers and angles
# ---------------------------------------------------------------------------

proc sparam::finite {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number == Inf || $number == -Inf} {
        error "sparam: $what \"$value\" is not a finite number"
    }
    return $number
}

proc sparam::parts {z} {
    if {[catch {llength $z} length] || $length != 2} {
        error "sparam: \"$z\" is not a complex number {re im}"
    }
    lassign $z re im
    return [list [finite $re "real part"] [finite $im "imaginary part"]]
}

proc sparam::db {z} {
    lassign [parts $z] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0.0} {
        error "sparam: magnitude of zero has no value in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc sparam::phase_deg {z} {
    variable pi
    lassign [parts $z] re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc sparam::wrap_deg {x} {
    set x [finite $x "angle"]
    return [expr {$x - 360.0 * floor(($x + 180.0) / 360.0)}]
}

# ---------------------------------------------------------------------------
# Step errors at one frequency
# ---------------------------------------------------------------------------

proc sparam::step_errors {attens {step_db 0.75}} {
    variable state_count
    if {[llength $attens] != $state_count} {
        error "sparam: [llength $attens] attenuations, expected $state_count"
    }
    set step_db [finite $step_db "step"]

    set reference [finite [lindex $attens 0] "attenuation"]
    set errors {}
    set state 0
    foreach atten $attens {
        set atten [finite $atten "attenuation"]
        lappend errors [expr {$atten - $reference - $step_db * $state}]
        incr state
    }
    return $errors
}

proc sparam::rms_error {attens {step_db 0.75}} {
    set sum 0.0
    foreach error [lrange [step_errors $attens $step_db] 1 end] {
        set sum [expr {$sum + $error * $error}]
    }
    return [expr {sqrt($sum / ([llength $attens] - 1))}]
}

proc sparam::rms_phase {phases} {
    set reference [lindex $phases 0]
    set sum 0.0
    foreach phase [lrange $phases 1 end] {
        set difference [wrap_deg [expr {$phase - $reference}]]
        set sum [expr {$sum + $difference * $difference}]
    }
    return [expr {sqrt($sum / ([llength $phases] - 1))}]
}

# ---------------------------------------------------------------------------
# Figures over the band
# ---------------------------------------------------------------------------

proc sparam::figures {states {fmin 2.7e9} {fmax 3.5e9} {step_db 0.75} {fref 3.5e9}
                      {fstep 3.1e9}} {
    variable state_count
    if {[llength $states] != $state_count} {
        error "sparam: [llength $states] states, expected $state_count"
    }
    foreach name {fmin fmax step_db fref fstep} {
        set $name [finite [set $name] $name]
    }
    if {$fmin > $fmax} {
        error "sparam: fmin $fmin is above fmax $fmax"
    }

    # Common frequency grid
    set freq {}
    set state 0
    foreach data $states {
        foreach key {freq s11 s21 s22} {
            if {[catch {dict exists $data $key} found] || !$found} {
                error "sparam: state $state has no $key"
            }
        }
        set grid [dict get $data freq]
        if {$state == 0} {
            set freq $grid
            if {[llength $freq] == 0} {
                error "sparam: state 0 has no frequencies"
            }
        } elseif {[llength $grid] != [llength $freq]} {
            error "sparam: state $state has [llength $grid] frequencies, state 0 has [llength $freq]"
        } else {
            foreach f $grid f0 $freq {
                if {abs($f - $f0) > 1e-9 * abs($f0)} {
                    error "sparam: state $state is at $f Hz where state 0 is at $f0 Hz"
                }
            }
        }
        foreach key {s11 s21 s22} {
            if {[llength [dict get $data $key]] != [llength $freq]} {
                error "sparam: state $state has [llength [dict get $data $key]] $key points for [llength $freq] frequencies"
            }
        }
        incr state
    }

    # Attenuation and phase of every state at every point
    set atten {}
    set phase {}
    foreach data $states {
        set row_atten {}
        set row_phase {}
        foreach z [dict get $data s21] {
            lappend row_atten [expr {-[db $z]}]
            lappend row_phase [phase_deg $z]
        }
        lappend atten $row_atten
        lappend phase $row_phase
    }

    # Points in the band
    set tolerance [expr {1e-9 * max(abs($fmin), abs($fmax))}]
    set band {}
    set index 0
    foreach f $freq {
        if {$f >= $fmin - $tolerance && $f <= $fmax + $tolerance} {
            lappend band $index
        }
        incr index
    }
    if {[llength $band] == 0} {
        error "sparam: no frequency point in $fmin to $fmax Hz"
    }

    # Worst RMS errors over the band
    set worst_atten -1.0
    set worst_phase -1.0
    foreach i $band {
        set column_atten {}
        set column_phase {}
        foreach row_atten $atten row_phase $phase {
            lappend column_atten [lindex $row_atten $i]
            lappend column_phase [lindex $row_phase $i]
        }
        set value [rms_error $column_atten $step_db]
        if {$value > $worst_atten} {
            set worst_atten $value
            set worst_atten_freq [lindex $freq $i]
        }
        set value [rms_phase $column_phase]
        if {$value > $worst_phase} {
            set worst_phase $value
            set worst_phase_freq [lindex $freq $i]
        }
    }

    # Match over every state and the band
    set s11_max -Inf
    set s22_max -Inf
    foreach data $states {
        set s11 [dict get $data s11]
        set s22 [dict get $data s22]
        foreach i $band {
            set s11_max [expr {max($s11_max, [db [lindex $s11 $i]])}]
            set s22_max [expr {max($s22_max, [db [lindex $s22 $i]])}]
        }
    }

    # Insertion loss of state 0 at fref
    set reference [lindex $atten 0]
    if {$fref < [lindex $freq 0] - $tolerance || $fref > [lindex $freq end] + $tolerance} {
        error "sparam: fref $fref Hz is outside the data, [lindex $freq 0] to [lindex $freq end] Hz"
    }
    set il [lindex $reference end]
    for {set i 0} {$i < [llength $freq] - 1} {incr i} {
        set f0 [lindex $freq $i]
        set f1 [lindex $freq [expr {$i + 1}]]
        if {$fref <= $f1} {
            set a0 [lindex $reference $i]
            set a1 [lindex $reference [expr {$i + 1}]]
            set fraction [expr {max(0.0, ($fref - $f0) / ($f1 - $f0))}]
            set il [expr {$a0 + $fraction * ($a1 - $a0)}]
            break
        }
    }

    # Step errors at the band point nearest fstep
    set nearest [lindex $band 0]
    foreach i $band {
        if {abs([lindex $freq $i] - $fstep) < abs([lindex $freq $nearest] - $fstep)} {
            set nearest $i
        }
    }
    set column_atten {}
    foreach row_atten $atten {
        lappend column_atten [lindex $row_atten $nearest]
    }

    return [dict create \
        rms_atten_error_db    $worst_atten \
        rms_atten_error_freq  $worst_atten_freq \
        rms_phase_error_deg   $worst_phase \
        rms_phase_error_freq  $worst_phase_freq \
        il_ref_3g5_db         $il \
        s11_max_db            $s11_max \
        s22_max_db            $s22_max \
        step_error_db         [step_errors $column_atten $step_db] \
        step_error_freq       [lindex $freq $nearest]]
}
