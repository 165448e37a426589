# ---------------------------------------------------------------------------
# compression_extended_figures.tcl
# P1dB, device rating and junction onset past +18 dBm
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/compression_extended_figures.tcl [DIR]
# Reads compression_0.txt and compression_15.txt of the extended compression
# bench from DIR, which defaults to SIGNOFF_DIR, and writes
# compression_steps.csv there for the datasheet's plot.

set here [file dirname [file normalize [info script]]]
source [file join $here run_folder.tcl]
source [file join $here envelope.tcl]
source [file join $here compression.tcl]

set carrier      3.1e9
set periods      16
set min_step     10e-9
set source_ohms  50.0
set rating_v     1.8
set shift_v      0.010

#   switch          island  drain             gate        source             off in
set switches {
    cell_6db/M1     1       x6db.in_strap     x6db.g1     x6db.s             1111
    cell_6db/M2     2       x6db.s            x6db.g2     n1                 1111
    cell_6db/M3     3       x6db.a            x6db.g3     x6db.m             0000
    cell_6db/M4     4       x6db.m            x6db.g4     x6db.vss_strap     0000
    cell_3db/M1     5       x3db.in_strap     x3db.g1     n2                 1111
    cell_3db/M2     6       x3db.a            x3db.g2     x3db.m             0000
    cell_3db/M3     7       x3db.m            x3db.g3     x3db.vss_strap     0000
    cell_1p5db/M1   8       x1p5db.in_strap   x1p5db.g1   n3                 1111
    cell_1p5db/M2   9       x1p5db.arm        x1p5db.g2   x1p5db.stack       0000
    cell_1p5db/M3   10      x1p5db.stack      x1p5db.g3   x1p5db.vss_strap   0000
    cell_0p75db/M1  11      x0p75db.in_strap  x0p75db.g1  rfout              1111
    cell_0p75db/M2  12      x0p75db.arm       x0p75db.g2  x0p75db.stack      0000
    cell_0p75db/M3  13      x0p75db.stack     x0p75db.g3  x0p75db.vss_strap  0000
}

# ---------------------------------------------------------------------------
# Columns and windows
# ---------------------------------------------------------------------------

# Column of a net: cascade nodes sit in crustep_rf, the rest in the cells
proc column_of {net} {
    switch -glob -- $net {
        rfin - rfout      {return v($net)}
        n[0-9]            {return v(xdut.xrf.$net)}
        pw* - dnw*        {return v(xdut.xrf.$net)}
        default           {return v(xdut.xrf.xcore.$net)}
    }
}

proc column {table net} {
    set name [column_of $net]
    if {![dict exists $table $name]} {
        error "compression_extended: no column $name"
    }
    return [dict get $table $name]
}

# First and last sample index inside t0 to t1
proc window {times t0 t1} {
    set first -1
    set last -1
    set index 0
    foreach t $times {
        if {$t >= $t0 && $first < 0} {
            set first $index
        }
        if {$t <= $t1} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last - $first < 2} {
        error "compression_extended: no samples in $t0 to $t1 s"
    }
    return [list $first $last]
}

# Time average by trapezoids
proc mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Power at which a peak that grows with power passes a limit, interpolated
# in decibels between the two steps around it; {} if it never does
proc passing_power {powers peaks limit} {
    set previous_power {}
    foreach power $powers peak $peaks {
        if {$peak > $limit} {
            if {$previous_power eq "" || $previous_peak <= 0} {
                return $power
            }
            set rise [expr {20.0 * log10($peak / $previous_peak)}]
            if {$rise <= 0} {
                return $power
            }
            return [expr {$previous_power + ($power - $previous_power)
                    * 20.0 * log10($limit / $previous_peak) / $rise}]
        }
        set previous_power $power
        set previous_peak  $peak
    }
    return {}
}

# ---------------------------------------------------------------------------
# Steps of one state
# ---------------------------------------------------------------------------

proc state_steps {table label} {
    global carrier periods min_step source_ohms switches

    foreach name {time v(env) v(source) v(pout)} {
        if {![dict exists $table $name]} {
            error "compression_extended: state $label has no column $name"
        }
    }
    set times [dict get $table time]

    set steps {}
    foreach plateau [compression::plateaus $times [dict get $table v(env)] $min_step] {
        lassign $plateau start end emf
        set t0 [expr {$end - $periods / $carrier}]
        set source [envelope::amplitude $times [dict get $table v(source)] $carrier $t0 $end]
        set output [envelope::amplitude $times [dict get $table v(pout)] $carrier $t0 $end]
        set power [compression::available_dbm $emf $source_ohms]
        set gain  [expr {20.0 * log10($output / $source)}]

        lassign [window $times $t0 $end] first last
        set span [lrange $times $first $last]
        set devices {}
        foreach {name island drain gate source_net off} $switches {
            set d  [lrange [column $table $drain] $first $last]
            set g  [lrange [column $table $gate] $first $last]
            set s  [lrange [column $table $source_net] $first $last]
            set b  [lrange [column $table pw$island] $first $last]
            set nw [lrange [column $table dnw$island] $first $last]

            set vds 0.0
            set oxide 0.0
            set junction -Inf
            set island_forward -Inf
            foreach vd $d vg $g vs $s vb $b vn $nw {
                set vds      [expr {max($vds, abs($vd - $vs))}]
                set oxide    [expr {max($oxide, abs($vg - $vd), abs($vg - $vs))}]
                set junction [expr {max($junction, $vb - $vd, $vb - $vs)}]
                set island_forward [expr {max($island_forward, $vb - $vn)}]
            }
            dict set devices $name [dict create off [expr {$off eq $label}] \
                    vds $vds oxide $oxide junction $junction island_forward $island_forward \
                    body [mean $span $b] island [mean $span $nw]]
        }
        lappend steps [dict create power $power gain $gain devices $devices]
    }
    if {[llength $steps] < 2} {
        error "compression_extended: state $label has [llength $steps] power steps, at least 2 are needed"
    }
    return $steps
}

# Worst value of one quantity over the switches that are off (1), on (0)
# or either (any), with the switch that gives it
proc worst {step quantity which} {
    set value -Inf
    set where {}
    dict for {name figures} [dict get $step devices] {
        if {$which ne "any" && [dict get $figures off] != $which} {
            continue
        }
        set candidate [dict get $figures $quantity]
        if {$candidate > $value} {
            set value $candidate
            set where $name
        }
    }
    return [list $value $where]
}

# Largest move of the body or island level of an off switch from the first
# step, which only a rectified junction current can cause
proc level_shift {first step} {
    set value 0.0
    set where {}
    dict for {name figures} [dict get $step devices] {
        if {![dict get $figures off]} {
            continue
        }
        set reference [dict get $first devices $name]
        foreach {level part} {body body island island} {
            set move [expr {abs([dict get $figures $level] - [dict get $reference $level])}]
            if {$move > $value} {
                set value $move
                set where "$part of $name"
            }
        }
    }
    return [list $value $where]
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set folder [run_folder $argv compression_extended_figures]

set rows [list [join {state power_dbm gain_db gain_change_db vds_peak_v vds_switch
        off_oxide_peak_v on_oxide_peak_v junction_forward_v island_forward_v level_shift_mv} ,]]

foreach {code label} {0 0000 15 1111} {
    set table [envelope::read_columns [file join $folder compression_$code.txt]]
    set steps [state_steps $table $label]
    set first [lindex $steps 0]
    set small [dict get $first gain]

    set powers {}
    set gains  {}
    set stress {}
    set shifts {}
    foreach step $steps {
        set power [dict get $step power]
        set gain  [dict get $step gain]
        lassign [worst $step vds any] vds vds_switch
        lassign [worst $step oxide 1] off_oxide off_oxide_switch
        lassign [worst $step oxide 0] on_oxide
        lassign [worst $step junction 1] junction junction_switch
        lassign [worst $step island_forward 1] island_forward
        lassign [level_shift $first $step] shift shift_where

        lappend powers $power
        lappend gains  $gain
        lappend stress [expr {max($vds, $off_oxide)}]
        lappend shifts [list $shift $shift_where]

        puts [format "state %s %5.1f dBm: gain %8.3f dB (%+.3f), Vds %.3f V (%s), off gate %.3f V, on gate %.3f V, junction %+.3f V (%s), island %+.3f V, level shift %.1f mV (%s)" \
                $label $power $gain [expr {$gain - $small}] $vds $vds_switch $off_oxide \
                $on_oxide $junction $junction_switch $island_forward [expr {1e3 * $shift}] $shift_where]
        lappend rows [join [list $label $power [format %.4f $gain] [format %.4f [expr {$gain - $small}]] \
                [format %.4f $vds] $vds_switch [format %.4f $off_oxide] [format %.4f $on_oxide] \
                [format %.4f $junction] [format %.4f $island_forward] [format %.2f [expr {1e3 * $shift}]]] ,]
    }

    # Power at which a drain-source or off gate voltage passes the rating
    set rating [passing_power $powers $stress $rating_v]
    if {$rating eq ""} {
        puts [format "state %s: no switch passes %.1f V up to %.1f dBm" $label $rating_v [lindex $powers end]]
        set limit [lindex $powers end]
    } else {
        puts [format "rating_power_%s_dbm = %.2f" $label $rating]
        set limit $rating
    }

    # P1dB below that power, else a bound
    set result [compression::p1db $powers $gains]
    set p1db [dict get $result p1db_dbm]
    if {![dict get $result bound] && $p1db < $limit} {
        puts [format "p1db_in_%s_dbm = %.2f" $label $p1db]
        puts [format "state %s: P1dB %.2f dBm, gain %s" $label $p1db \
                [expr {[dict get $result sign] > 0 ? "rises" : "falls"}]]
    } else {
        puts [format "p1db_in_%s_dbm = %.2f" $label $limit]
        if {$rating eq ""} {
            puts [format "state %s: P1dB above %.2f dBm, the end of the sweep" $label $limit]
        } else {
            puts [format "state %s: P1dB above %.2f dBm, limited by the devices' rating" $label $limit]
        }
    }

    # Power at which an off switch's body or island level has moved, taken
    # as growing exponentially with power between the two steps around it
    set onset {}
    set previous {}
    foreach power $powers shift $shifts {
        lassign $shift move where
        if {$move > $shift_v} {
            set onset $power
            if {$previous ne "" && [lindex $previous 1] > 0} {
                lassign $previous p0 m0
                set onset [expr {$p0 + ($power - $p0) * log($shift_v / $m0) / log($move / $m0)}]
                set bracket [format "between %.1f and %.1f dBm" $p0 $power]
            } else {
                set bracket [format "at or below %.1f dBm" $power]
            }
            puts [format "junction_onset_%s_dbm = %.2f" $label $onset]
            puts [format "state %s: off-switch junctions start to conduct %s (%s moved %.1f mV at %.1f dBm)" \
                    $label $bracket $where [expr {1e3 * $move}] $power]
            break
        }
        set previous [list $power $move]
    }
    if {$onset eq ""} {
        puts [format "state %s: no off-switch level moves by %.0f mV up to %.1f dBm" \
                $label [expr {1e3 * $shift_v}] [lindex $powers end]]
    }
}

set channel [open [file join $folder compression_steps.csv] w]
puts $channel [join $rows \n]
close $channel
