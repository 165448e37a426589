# ---------------------------------------------------------------------------
# touchstone.tcl
# Touchstone v1 two-port reader
# ---------------------------------------------------------------------------

namespace eval touchstone {
    namespace export read

    variable unit_scale [dict create hz 1.0 khz 1e3 mhz 1e6 ghz 1e9]
    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc touchstone::number {text where} {
    if {![string is double -strict $text]} {
        error "touchstone: $where: \"$text\" is not a number"
    }
    if {[catch {expr {double($text)}} value]} {
        error "touchstone: $where: \"$text\" is not a finite number"
    }
    if {$value == Inf || $value == -Inf} {
        error "touchstone: $where: \"$text\" is not a finite number"
    }
    return $value
}

proc touchstone::options {tokens where} {
    variable unit_scale

    set scale  1e9
    set format ma
    set z0     50.0
    set kind   s

    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set token [string tolower [lindex $tokens $i]]
        if {[dict exists $unit_scale $token]} {
            set scale [dict get $unit_scale $token]
        } elseif {$token in {ri ma db}} {
            set format $token
        } elseif {$token in {s y z g h}} {
            set kind $token
        } elseif {$token eq "r"} {
            incr i
            if {$i >= $count} {
                error "touchstone: $where: option R has no value"
            }
            set z0 [number [lindex $tokens $i] $where]
        } else {
            error "touchstone: $where: unknown option \"[lindex $tokens $i]\""
        }
    }

    if {$kind ne "s"} {
        error "touchstone: $where: only S parameters are read, not [string toupper $kind]"
    }
    if {$z0 <= 0} {
        error "touchstone: $where: reference impedance must be positive"
    }
    return [list $scale $format $z0]
}

proc touchstone::complex {format first second} {
    variable pi

    switch -- $format {
        ri {
            return [list $first $second]
        }
        ma {
            set magnitude $first
        }
        db {
            set magnitude [expr {pow(10.0, $first / 20.0)}]
        }
    }
    set angle [expr {$second * $pi / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

proc touchstone::read {path} {
    if {[catch {open $path r} channel]} {
        error "touchstone: cannot open \"$path\": $channel"
    }
    set text [::read $channel]
    close $channel

    set option_line {}
    set freq {}
    foreach name {s11 s21 s12 s22} {
        set data($name) {}
    }

    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set where "$path:$line_number"

        set mark [string first "!" $line]
        if {$mark >= 0} {
            set line [string range $line 0 [expr {$mark - 1}]]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        if {[string index $line 0] eq "#"} {
            if {$option_line ne ""} {
                error "touchstone: $where: second option line"
            }
            set option_line $line_number
            set tokens [regexp -all -inline {\S+} [string range $line 1 end]]
            lassign [options $tokens $where] scale format z0
            continue
        }

        if {$option_line eq ""} {
            error "touchstone: $where: data before the option line"
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 9} {
            error "touchstone: $where: [llength $tokens] columns, a two-port line has 9"
        }
        set values {}
        foreach token $tokens {
            lappend values [number $token $where]
        }

        set hz [expr {[lindex $values 0] * $scale}]
        if {[llength $freq] > 0 && $hz <= [lindex $freq end]} {
            error "touchstone: $where: frequency $hz Hz does not ascend"
        }
        lappend freq $hz

        # Two-port order is S11 S21 S12 S22
        set column 1
        foreach name {s11 s21 s12 s22} {
            lappend data($name) [complex $format \
                [lindex $values $column] [lindex $values [expr {$column + 1}]]]
            incr column 2
        }
    }

    if {$option_line eq ""} {
        error "touchstone: $path: no option line"
    }
    if {[llength $freq] == 0} {
        error "touchstone: $path: no data"
    }

    return [dict create z0 $z0 freq $freq \
        s11 $data(s11) s21 $data(s21) s12 $data(s12) s22 $data(s22)]
}
