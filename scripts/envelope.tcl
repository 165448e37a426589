# ---------------------------------------------------------------------------
# envelope.tcl
# Carrier amplitude from transient data
# ---------------------------------------------------------------------------

namespace eval envelope {
    namespace export read_columns amplitude

    variable pi                 [expr {acos(-1.0)}]
    variable points_per_period  8
}

proc envelope::number {text where} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || $value == Inf || $value == -Inf} {
        error "envelope: $where: \"$text\" is not a finite number"
    }
    return $value
}

# ---------------------------------------------------------------------------
# wrdata table with vector names
# ---------------------------------------------------------------------------

proc envelope::read_columns {path} {
    if {[catch {open $path r} channel]} {
        error "envelope: cannot open \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    set names {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }

        if {[llength $names] == 0} {
            foreach name $tokens {
                if {[string is double -strict $name]} {
                    error "envelope: $path:$line_number: header holds the number \"$name\", not a vector name"
                }
                if {[info exists column($name)]} {
                    error "envelope: $path:$line_number: vector \"$name\" appears twice"
                }
                set column($name) {}
            }
            set names $tokens
            continue
        }

        if {[llength $tokens] != [llength $names]} {
            error "envelope: $path:$line_number: [llength $tokens] columns, the header names [llength $names]"
        }
        foreach name $names token $tokens {
            lappend column($name) [number $token "$path:$line_number"]
        }
    }

    if {[llength $names] == 0} {
        error "envelope: $path: no header line"
    }
    if {[llength $column([lindex $names 0])] == 0} {
        error "envelope: $path: no data"
    }

    set result [dict create]
    foreach name $names {
        dict set result $name $column($name)
    }
    return $result
}

# ---------------------------------------------------------------------------
# Amplitude over whole periods
# ---------------------------------------------------------------------------

proc envelope::interpolate {t t0 v0 t1 v1} {
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($t - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

proc envelope::amplitude {times values freq t0 t1} {
    variable pi
    variable points_per_period

    set count [llength $times]
    if {$count != [llength $values]} {
        error "envelope: $count times but [llength $values] values"
    }
    if {$count < 2} {
        error "envelope: $count points, at least 2 are needed"
    }
    set freq [number $freq "frequency"]
    set t0   [number $t0 "t0"]
    set t1   [number $t1 "t1"]
    if {$freq <= 0} {
        error "envelope: frequency must be positive"
    }

    set first [number [lindex $times 0] "time"]
    set last  [number [lindex $times end] "time"]
    if {$t0 < $first || $t1 > $last} {
        error "envelope: window $t0 to $t1 s is outside the data, $first to $last s"
    }

    # Whole periods from t0
    set period  [expr {1.0 / $freq}]
    set periods [expr {int(floor(($t1 - $t0) / $period * (1.0 + 1e-12)))}]
    if {$periods < 1} {
        error "envelope: window $t0 to $t1 s holds no whole period of $freq Hz"
    }
    set end [expr {$t0 + $periods * $period}]

    # Samples in the window, with interpolated ends
    set window_t {}
    set window_v {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        set t [number $t "time"]
        set v [number $v "value"]
        if {$previous_t ne "" && $t < $previous_t} {
            error "envelope: time $t s follows $previous_t s"
        }
        if {$previous_t ne "" && $previous_t < $t0 && $t > $t0} {
            lappend window_t $t0
            lappend window_v [interpolate $t0 $previous_t $previous_v $t $v]
        }
        if {$t >= $t0 && $t <= $end} {
            lappend window_t $t
            lappend window_v $v
        }
        if {$previous_t ne "" && $previous_t < $end && $t > $end} {
            lappend window_t $end
            lappend window_v [interpolate $end $previous_t $previous_v $t $v]
        }
        set previous_t $t
        set previous_v $v
    }

    set intervals [expr {[llength $window_t] - 1}]
    if {$intervals < $points_per_period * $periods} {
        error "envelope: [format %.3g [expr {double($intervals) / $periods}]] points a period, at least $points_per_period are needed"
    }

    # Trapezoidal projection on cos and sin
    set omega [expr {2.0 * $pi * $freq}]
    set in_phase   0.0
    set quadrature 0.0
    set previous_t {}
    foreach t $window_t v $window_v {
        set angle [expr {$omega * ($t - $t0)}]
        set c [expr {$v * cos($angle)}]
        set s [expr {$v * sin($angle)}]
        if {$previous_t ne ""} {
            set dt [expr {$t - $previous_t}]
            set in_phase   [expr {$in_phase + 0.5 * $dt * ($c + $previous_c)}]
            set quadrature [expr {$quadrature + 0.5 * $dt * ($s + $previous_s)}]
        }
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }

    return [expr {2.0 / ($end - $t0) * hypot($in_phase, $quadrature)}]
}

# ---------------------------------------------------------------------------
# Edges of a logic waveform
# ---------------------------------------------------------------------------

# Times at which values rise through threshold, interpolated between samples
proc envelope::rising_edges {times values threshold} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "envelope: $count times but [llength $values] values"
    }
    set threshold [number $threshold "threshold"]

    set edges {}
    set previous_t {}
    foreach t $times v $values {
        set t [number $t "time"]
        set v [number $v "value"]
        if {$previous_t ne ""} {
            if {$t < $previous_t} {
                error "envelope: time $t s follows $previous_t s"
            }
            if {$previous_v < $threshold && $v >= $threshold} {
                lappend edges [expr {$previous_t + ($threshold - $previous_v)
                        * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}
