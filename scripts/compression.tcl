# ---------------------------------------------------------------------------
# compression.tcl
# Input 1 dB point from a stepped power sweep
# ---------------------------------------------------------------------------

namespace eval compression {
    namespace export p1db
}

proc compression::number {text what} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || $value == Inf || $value == -Inf} {
        error "compression: $what \"$text\" is not a finite number"
    }
    return $value
}

# The gain may compress or expand, so the first 1 dB move either way counts,
# and its sign is returned beside it.
proc compression::p1db {powers gains} {
    set count [llength $powers]
    if {$count != [llength $gains]} {
        error "compression: $count powers but [llength $gains] gains"
    }
    if {$count < 2} {
        error "compression: $count points, at least 2 are needed"
    }

    set previous_power {}
    set moves {}
    foreach power $powers gain $gains {
        set power [number $power "power"]
        set gain  [number $gain "gain"]
        if {$previous_power ne "" && $power <= $previous_power} {
            error "compression: power $power dBm follows $previous_power dBm"
        }
        if {$previous_power eq ""} {
            set small_signal $gain
        }
        lappend moves [expr {$gain - $small_signal}]
        set previous_power $power
    }

    for {set i 1} {$i < $count} {incr i} {
        set move [lindex $moves $i]
        if {abs($move) < 1.0} {
            continue
        }
        set sign   [expr {$move > 0 ? 1 : -1}]
        set target [expr {double($sign)}]
        set p0 [lindex $powers [expr {$i - 1}]]
        set p1 [lindex $powers $i]
        set m0 [lindex $moves [expr {$i - 1}]]
        set power [expr {$p0 + ($target - $m0) * ($p1 - $p0) / ($move - $m0)}]
        return [dict create p1db_dbm $power sign $sign bound 0]
    }

    # No 1 dB move up to the last power, which is then a lower bound
    return [dict create p1db_dbm [expr {double([lindex $powers end])}] sign 0 bound 1]
}

# ---------------------------------------------------------------------------
# Steps of the source envelope
# ---------------------------------------------------------------------------

# Available power in dBm of a sine source of peak EMF emf behind ohms,
# rounded to 0.01 dB so that a step reads as the power the deck set
proc compression::available_dbm {emf ohms} {
    set emf  [number $emf "source EMF"]
    set ohms [number $ohms "source resistance"]
    if {$emf <= 0 || $ohms <= 0} {
        error "compression: source EMF $emf V behind $ohms ohm has no power"
    }
    set watts [expr {($emf / 2.0) ** 2 / (2.0 * $ohms)}]
    return [expr {round(100.0 * 10.0 * log10($watts / 1e-3)) / 100.0}]
}

# Returns {start end level} for every run of equal, positive envelope samples
# that lasts at least min_length seconds. Ramps between steps are skipped.
proc compression::plateaus {times levels min_length} {
    set count [llength $times]
    if {$count != [llength $levels]} {
        error "compression: $count times but [llength $levels] envelope levels"
    }
    if {$count < 2} {
        error "compression: $count envelope points, at least 2 are needed"
    }
    set min_length [number $min_length "plateau length"]

    set steps {}
    set start {}
    set previous_t {}
    foreach t $times level $levels {
        set t     [number $t "time"]
        set level [number $level "envelope level"]
        if {$previous_t ne "" && $t < $previous_t} {
            error "compression: time $t s follows $previous_t s"
        }
        if {$start ne "" && abs($level - $start_level) > 1e-6 * abs($start_level)} {
            if {$previous_t - $start >= $min_length} {
                lappend steps [list $start $previous_t $start_level]
            }
            set start {}
        }
        if {$start eq "" && $level > 0} {
            set start $t
            set start_level $level
        }
        set previous_t $t
    }
    if {$start ne "" && $previous_t - $start >= $min_length} {
        lappend steps [list $start $previous_t $start_level]
    }
    if {[llength $steps] == 0} {
        error "compression: no envelope step of $min_length s or longer"
    }
    return $steps
}
