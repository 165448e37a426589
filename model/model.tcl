# ---------------------------------------------------------------------------
# model.tcl
# Cell networks of the model and their parameter fit
# ---------------------------------------------------------------------------

namespace eval model {
    namespace export elements parameters sparams start fit residual_db \
        temperature_model write_models read_models attenuations \
        largest_difference worst rms_by_freq band_edges value_at

    variable pi [expr {acos(-1.0)}]

    # Nodes: in out, then the tee t, the top of the shunt stack a and the
    # body b of the series switch. Ground is vss.
    variable nodes {in out t a b}

    # Parameters of each topology, in the order of crustep.va
    variable names
    set names(bridged_t) {ra rb rs cph ron_se coff_se cj_se rbody_se ron_sh coff_sh cin cout}
    set names(switched_t) {r1 r2 cph ron_se coff_se cj_se rbody_se ron_sh coff_sh cin cout}

    # Opening values of the parts that the low-frequency start can't see
    variable opening [dict create cph 50e-15 coff_se 50e-15 cj_se 50e-15 \
        rbody_se 2000.0 coff_sh 40e-15 cin 30e-15 cout 30e-15]

    # Fit settings: weight of S21's relative error against S11 and S22, pull
    # toward the opening values in log units (prior from the states alone,
    # follow from the other temperature's fit), and the iteration limit.
    # follow keeps the parameters that the data hardly sees from wandering
    # between the two temperatures, where they would spoil the coefficients.
    variable s21_weight 3.0
    variable prior      1e-3
    variable follow     1e-2
    variable iterations 300

    # A two-port can't tell the arms of a bridged T from its bridge and shunt
    # (three resistors give two conductances), so the arms are held near the
    # matched value z0 at which the fit opens them
    variable anchors [dict create ra 1e-2]
}

# ---------------------------------------------------------------------------
# Topologies
# ---------------------------------------------------------------------------

# Branches of one state as {kind parameter node node}, as in crustep.va
proc model::elements {topology bit} {
    switch -- $topology {
        bridged_t {
            set branches {
                {r ra in t} {r ra t out} {r rb in out}
                {r rs t a} {c cph t a}
            }
        }
        switched_t {
            set branches {
                {r r1 in t} {r r1 t out}
                {r r2 t a} {c cph t a}
            }
        }
        default {
            error "model: unknown topology \"$topology\""
        }
    }

    # Body of the series switch and the ports
    lappend branches {c cj_se in b} {c cj_se out b} {r rbody_se b vss} \
        {c cin in vss} {c cout out vss}

    # Switches
    switch -- $bit {
        0 { lappend branches {r ron_se in out} {c coff_sh a vss} }
        1 { lappend branches {c coff_se in out} {r ron_sh a vss} }
        default { error "model: bit \"$bit\" is neither 0 nor 1" }
    }
    return $branches
}

proc model::parameters {topology} {
    variable names
    if {![info exists names($topology)]} {
        error "model: unknown topology \"$topology\""
    }
    return $names($topology)
}

# ---------------------------------------------------------------------------
# Two-port of one state
# ---------------------------------------------------------------------------

# S-parameters {s11 s21 s12 s22} of one state at each frequency, each a
# complex {re im}. The nodal admittance matrix is reduced to the two ports
# by eliminating b, a and t in turn.
proc model::sparams {topology bit values freqs {z0 50.0}} {
    variable pi
    variable nodes

    set index [dict create vss -1]
    set i 0
    foreach node $nodes {
        dict set index $node $i
        incr i
    }
    set size [llength $nodes]

    set stamps {}
    foreach branch [elements $topology $bit] {
        lassign $branch kind name from to
        if {![dict exists $values $name]} {
            error "model: no value for $name"
        }
        lappend stamps $kind [dict get $values $name] \
            [dict get $index $from] [dict get $index $to]
    }

    set result {}
    foreach f $freqs {
        set w [expr {2.0 * $pi * $f}]

        # Admittance matrix
        set yr [lrepeat [expr {$size * $size}] 0.0]
        set yi $yr
        foreach {kind value p q} $stamps {
            if {$kind eq "r"} {
                set g [expr {1.0 / $value}]
                set b 0.0
            } else {
                set g 0.0
                set b [expr {$w * $value}]
            }
            foreach {m n sign} [list $p $p 1 $q $q 1 $p $q -1 $q $p -1] {
                if {$m < 0 || $n < 0} {
                    continue
                }
                set k [expr {$m * $size + $n}]
                lset yr $k [expr {[lindex $yr $k] + $sign * $g}]
                lset yi $k [expr {[lindex $yi $k] + $sign * $b}]
            }
        }

        # Inner nodes eliminated
        for {set k [expr {$size - 1}]} {$k >= 2} {incr k -1} {
            set kk [expr {$k * $size + $k}]
            set vr [lindex $yr $kk]
            set vi [lindex $yi $kk]
            set d [expr {$vr * $vr + $vi * $vi}]
            for {set m 0} {$m < $k} {incr m} {
                set mk [expr {$m * $size + $k}]
                set ar [lindex $yr $mk]
                set ai [lindex $yi $mk]
                if {$ar == 0.0 && $ai == 0.0} {
                    continue
                }
                # Entry over the pivot
                set qr [expr {($ar * $vr + $ai * $vi) / $d}]
                set qi [expr {($ai * $vr - $ar * $vi) / $d}]
                for {set n 0} {$n < $k} {incr n} {
                    set kn [expr {$k * $size + $n}]
                    set br [lindex $yr $kn]
                    set bi [lindex $yi $kn]
                    set mn [expr {$m * $size + $n}]
                    lset yr $mn [expr {[lindex $yr $mn] - ($qr * $br - $qi * $bi)}]
                    lset yi $mn [expr {[lindex $yi $mn] - ($qr * $bi + $qi * $br)}]
                }
            }
        }

        # Reduced Y to S
        set y11r [expr {$z0 * [lindex $yr 0]}]
        set y11i [expr {$z0 * [lindex $yi 0]}]
        set y12r [expr {$z0 * [lindex $yr 1]}]
        set y12i [expr {$z0 * [lindex $yi 1]}]
        set y21r [expr {$z0 * [lindex $yr $size]}]
        set y21i [expr {$z0 * [lindex $yi $size]}]
        set y22r [expr {$z0 * [lindex $yr [expr {$size + 1}]]}]
        set y22i [expr {$z0 * [lindex $yi [expr {$size + 1}]]}]

        set er [expr {(1.0 + $y11r) * (1.0 + $y22r) - $y11i * $y22i}]
        set ei [expr {(1.0 + $y11r) * $y22i + $y11i * (1.0 + $y22r)}]
        set cr [expr {$y12r * $y21r - $y12i * $y21i}]
        set ci [expr {$y12r * $y21i + $y12i * $y21r}]
        set dr [expr {$er - $cr}]
        set di [expr {$ei - $ci}]
        set dd [expr {$dr * $dr + $di * $di}]

        # (1 - y11)(1 + y22) + y12 y21 and (1 + y11)(1 - y22) + y12 y21
        set n11r [expr {(1.0 - $y11r) * (1.0 + $y22r) + $y11i * $y22i + $cr}]
        set n11i [expr {(1.0 - $y11r) * $y22i - $y11i * (1.0 + $y22r) + $ci}]
        set n22r [expr {(1.0 + $y11r) * (1.0 - $y22r) + $y11i * $y22i + $cr}]
        set n22i [expr {$y11i * (1.0 - $y22r) - (1.0 + $y11r) * $y22i + $ci}]

        set point {}
        foreach {nr ni} [list $n11r $n11i [expr {-2.0 * $y21r}] [expr {-2.0 * $y21i}] \
                             [expr {-2.0 * $y12r}] [expr {-2.0 * $y12i}] $n22r $n22i] {
            lappend point [list [expr {($nr * $dr + $ni * $di) / $dd}] \
                                [expr {($ni * $dr - $nr * $di) / $dd}]]
        }
        lappend result $point
    }

    # Point lists to one list for each parameter
    set columns {}
    foreach column {0 1 2 3} {
        lappend columns [lmap point $result {lindex $point $column}]
    }
    return $columns
}

# ---------------------------------------------------------------------------
# Data checks
# ---------------------------------------------------------------------------

# Both states of one cell as read by touchstone::read, on one grid
proc model::check_states {states} {
    if {[llength $states] != 2} {
        error "model: [llength $states] states, a cell has 2"
    }
    lassign $states reference attenuation
    foreach data $states bit {0 1} {
        foreach key {z0 freq s11 s21 s22} {
            if {[catch {dict exists $data $key} found] || !$found} {
                error "model: state $bit has no $key"
            }
        }
        if {[llength [dict get $data freq]] == 0} {
            error "model: state $bit has no frequencies"
        }
        foreach key {s11 s21 s22} {
            if {[llength [dict get $data $key]] != [llength [dict get $data freq]]} {
                error "model: state $bit has [llength [dict get $data $key]] $key points for [llength [dict get $data freq]] frequencies"
            }
        }
        foreach z [dict get $data s21] {
            lassign $z re im
            if {hypot($re, $im) == 0.0} {
                error "model: state $bit has S21 of zero"
            }
        }
    }
    if {[dict get $reference freq] ne [dict get $attenuation freq]} {
        error "model: the two states are on different frequency grids"
    }
    if {[dict get $reference z0] != [dict get $attenuation z0]} {
        error "model: the two states have different reference impedances"
    }
}

# Points at the given stride, ends included
proc model::thin {data stride} {
    set count [llength [dict get $data freq]]
    set picks {}
    for {set i 0} {$i < $count} {incr i $stride} {
        lappend picks $i
    }
    if {[lindex $picks end] != $count - 1} {
        lappend picks [expr {$count - 1}]
    }
    set thinned [dict create z0 [dict get $data z0]]
    foreach key {freq s11 s21 s22} {
        dict set thinned $key [lmap i $picks {lindex [dict get $data $key] $i}]
    }
    return $thinned
}

# ---------------------------------------------------------------------------
# Start of the fit
# ---------------------------------------------------------------------------

# Shunt and series resistance of the pi equivalent at the lowest frequency
proc model::pi_resistances {data} {
    set z0 [dict get $data z0]
    lassign [lindex [dict get $data s11] 0] a b
    lassign [lindex [dict get $data s21] 0] c d
    lassign [lindex [dict get $data s22] 0] e f

    # Y = (1 - S)(1 + S)^-1 / z0 for a reciprocal two-port
    set er [expr {(1.0 + $a) * (1.0 + $e) - $b * $f - ($c * $c - $d * $d)}]
    set ei [expr {(1.0 + $a) * $f + $b * (1.0 + $e) - 2.0 * $c * $d}]
    set dd [expr {$er * $er + $ei * $ei}]
    if {$dd == 0.0} {
        error "model: the lowest point has no admittance matrix"
    }
    # y21 = -2 s21 / det, y11 = ((1 - s11)(1 + s22) + s21^2) / det
    set y21r [expr {-2.0 * ($c * $er + $d * $ei) / $dd / $z0}]
    set y21i [expr {-2.0 * ($d * $er - $c * $ei) / $dd / $z0}]
    set nr [expr {(1.0 - $a) * (1.0 + $e) + $b * $f + $c * $c - $d * $d}]
    set ni [expr {(1.0 - $a) * $f - $b * (1.0 + $e) + 2.0 * $c * $d}]
    set y11r [expr {($nr * $er + $ni * $ei) / $dd / $z0}]

    set series [expr {-$y21r / ($y21r * $y21r + $y21i * $y21i)}]
    set shunt [expr {1.0 / ($y11r + $y21r)}]
    return [list $shunt $series]
}

# Opening values from the two states: resistors from the pi equivalents at
# the lowest frequency, capacitors from the opening table
proc model::start {topology states} {
    variable opening
    check_states $states
    lassign $states reference attenuation
    set z0 [dict get $reference z0]

    lassign [pi_resistances $attenuation] shunt series
    lassign [pi_resistances $reference] - reference_series

    set values $opening
    switch -- $topology {
        bridged_t {
            # A matched bridged T has arms of z0
            set ra $z0
            set stack [expr {($shunt - $ra) / 2.0}]
            set tee [expr {$ra * $shunt / $stack}]
            set rb [expr {1.0 / (1.0 / $series - 1.0 / $tee)}]
            set ron_se [expr {1.0 / (1.0 / $reference_series - 1.0 / $rb - 0.5 / $ra)}]
            dict set values ra $ra
            dict set values rb $rb
            dict set values rs [expr {0.85 * $stack}]
            dict set values ron_sh [expr {0.15 * $stack}]
        }
        switched_t {
            set r1 [expr {$series * $shunt / (2.0 * $shunt + $series)}]
            set stack [expr {($shunt - $r1) / 2.0}]
            set ron_se [expr {1.0 / (1.0 / $reference_series - 0.5 / $r1)}]
            dict set values r1 $r1
            dict set values r2 [expr {0.9 * $stack}]
            dict set values ron_sh [expr {0.1 * $stack}]
        }
        default {
            error "model: unknown topology \"$topology\""
        }
    }
    dict set values ron_se $ron_se

    foreach name [parameters $topology] {
        set value [dict get $values $name]
        if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
            error "model: no positive opening value of $name from these states ($value)"
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

# Weighted errors of the model against both states
proc model::residuals {topology states values} {
    variable s21_weight
    set errors {}
    foreach data $states bit {0 1} {
        lassign [sparams $topology $bit $values [dict get $data freq] [dict get $data z0]] \
            s11 s21 - s22
        foreach m11 $s11 d11 [dict get $data s11] m21 $s21 d21 [dict get $data s21] \
                m22 $s22 d22 [dict get $data s22] {
            lassign $d21 re im
            set scale [expr {$s21_weight / hypot($re, $im)}]
            lappend errors \
                [expr {[lindex $m11 0] - [lindex $d11 0]}] \
                [expr {[lindex $m11 1] - [lindex $d11 1]}] \
                [expr {$scale * ([lindex $m21 0] - $re)}] \
                [expr {$scale * ([lindex $m21 1] - $im)}] \
                [expr {[lindex $m22 0] - [lindex $d22 0]}] \
                [expr {[lindex $m22 1] - [lindex $d22 1]}]
        }
    }
    return $errors
}

proc model::log_values {names logs} {
    set values {}
    foreach name $names x $logs {
        dict set values $name [expr {exp($x)}]
    }
    return $values
}

# Residual vector in log parameters, with the pull toward the opening values
proc model::objective {topology states names opening prior logs} {
    variable anchors
    set errors [residuals $topology $states [log_values $names $logs]]
    foreach x $logs x0 $opening name $names {
        set weight $prior
        if {[dict exists $anchors $name]} {
            set weight [expr {max($weight, [dict get $anchors $name])}]
        }
        lappend errors [expr {$weight * ($x - $x0)}]
    }
    return $errors
}

proc model::sum_squares {vector} {
    set sum 0.0
    foreach x $vector {
        set sum [expr {$sum + $x * $x}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting; matrix as a list of rows
proc model::solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $best $k])} {
                set best $i
            }
        }
        if {[lindex $matrix $best $k] == 0.0} {
            error "model: singular normal equations"
        }
        if {$best != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $best]
            lset matrix $best $row
        }
        set pivot_row [lindex $matrix $k]
        set pivot [lindex $pivot_row $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $matrix $i]
            set factor [expr {[lindex $row $k] / $pivot}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j <= $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $pivot_row $j]}]
            }
            lset matrix $i $row
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# Levenberg-Marquardt fit of one temperature in log parameters. states is
# {reference attenuation}, each a dict as from touchstone::read. The fit
# opens at the given values, or from the states alone, and returns a dict
# with the values, the iteration count and the remaining cost.
proc model::fit {topology states {opening_values {}} {prior {}}} {
    variable iterations
    if {$prior eq ""} {
        set prior $model::prior
    }
    check_states $states
    if {[dict size $opening_values] == 0} {
        set opening_values [start $topology $states]
    }
    set names [parameters $topology]
    set opening {}
    foreach name $names {
        if {![dict exists $opening_values $name]} {
            error "model: no opening value of $name"
        }
        lappend opening [expr {log([dict get $opening_values $name])}]
    }

    set logs $opening
    set errors [objective $topology $states $names $opening $prior $logs]
    set cost [sum_squares $errors]
    set lambda 1e-3
    set delta 1e-6
    set count [llength $names]

    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        # Jacobian by forward differences, one column a parameter
        set columns {}
        for {set k 0} {$k < $count} {incr k} {
            set trial $logs
            lset trial $k [expr {[lindex $logs $k] + $delta}]
            set shifted [objective $topology $states $names $opening $prior $trial]
            lappend columns [lmap e1 $shifted e0 $errors {expr {($e1 - $e0) / $delta}}]
        }

        # Normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] e $errors {
                set sum [expr {$sum - $a * $e}]
            }
            lappend gradient $sum
        }

        # Damped step, raised until the cost falls
        set accepted 0
        while {$lambda < 1e10} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda)}]
            }
            set step [solve $damped $gradient]
            set trial [lmap x $logs s $step {expr {$x + max(-1.0, min(1.0, $s))}}]
            if {[catch {objective $topology $states $names $opening $prior $trial} trial_errors]} {
                set lambda [expr {$lambda * 4.0}]
                continue
            }
            set trial_cost [sum_squares $trial_errors]
            if {$trial_cost < $cost} {
                set accepted 1
                break
            }
            set lambda [expr {$lambda * 4.0}]
        }
        if {!$accepted} {
            break
        }
        set gain [expr {$cost - $trial_cost}]
        set logs $trial
        set errors $trial_errors
        set cost $trial_cost
        set lambda [expr {max($lambda / 3.0, 1e-9)}]
        if {$gain < 1e-7 * $cost} {
            break
        }
    }

    return [dict create values [log_values $names $logs] \
        iterations [expr {min($iteration, $iterations)}] cost $cost]
}

# Worst difference of |S21| in dB between the model and the states
proc model::residual_db {topology states values} {
    set worst 0.0
    foreach data $states bit {0 1} {
        lassign [sparams $topology $bit $values [dict get $data freq] [dict get $data z0]] \
            - s21
        foreach m $s21 d [dict get $data s21] {
            set difference [expr {20.0 * log10(hypot([lindex $m 0], [lindex $m 1])
                                               / hypot([lindex $d 0], [lindex $d 1]))}]
            set worst [expr {max($worst, abs($difference))}]
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Temperature coefficients
# ---------------------------------------------------------------------------

# Value at tnom and first-order coefficient (1/K) of each parameter from its
# values at two temperatures (C). Every value must stay positive from low to
# high (C), the range over which the model is used.
proc model::temperature_model {values1 temp1 values2 temp2 {tnom 27.0} {low -40.0} {high 85.0}} {
    if {$temp1 == $temp2} {
        error "model: both fits are at $temp1 C"
    }
    set model {}
    dict for {name v1} $values1 {
        if {![dict exists $values2 $name]} {
            error "model: $name is missing at $temp2 C"
        }
        set v2 [dict get $values2 $name]
        set slope [expr {($v2 - $v1) / ($temp2 - $temp1)}]
        set nominal [expr {$v1 + $slope * ($tnom - $temp1)}]
        if {!($nominal > 0.0)} {
            error "model: $name is not positive at $tnom C ($nominal)"
        }
        set tc [expr {$slope / $nominal}]
        foreach temp [list $low $high] {
            if {!(1.0 + $tc * ($temp - $tnom) > 0.0)} {
                error "model: $name is not positive at $temp C (tc $tc/K)"
            }
        }
        dict set model $name [list $nominal $tc]
    }
    return $model
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# The file is SPICE: one .model card for each cell and the rf_core node
# bias resistor as .param lines. models is a dict cell -> {topology
# parameters}, parameters a dict name -> {value tc}.
proc model::write_models {path models bias comment} {
    set lines {}
    foreach line [split $comment "\n"] {
        lappend lines "* $line"
    }
    lappend lines ""
    lassign $bias value tc
    lappend lines [format ".param %-10s = %.6e" rbias $value]
    lappend lines [format ".param %-10s = %.6e" rbias_tc $tc]
    dict for {cell entry} $models {
        lassign $entry topology parameters
        lappend lines "" ".model ${cell}_fit $topology"
        foreach name [parameters $topology] {
            lassign [dict get $parameters $name] value tc
            lappend lines [format "+ %-10s = %13.6e   %-13s = %13.6e" $name $value ${name}_tc $tc]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Reads what write_models wrote and checks that every cell is there with
# every parameter, as a finite number and a positive value
proc model::read_models {path cells} {
    if {[catch {open $path r} channel]} {
        error "model: cannot open \"$path\": $channel"
    }
    set text [read $channel]
    close $channel

    set models {}
    set bias {}
    set current {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set where "$path:$line_number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $line - name value]} {
            if {$name ni {rbias rbias_tc}} {
                error "model: $where: unknown parameter $name"
            }
            dict set bias $name [number $value $where]
        } elseif {[regexp {^\.model\s+(\w+)_fit\s+(\w+)$} $line - cell topology]} {
            parameters $topology
            set current $cell
            dict set models $cell [list $topology {}]
        } elseif {[regexp {^\+\s*(\w+)\s*=\s*(\S+)\s+(\w+)_tc\s*=\s*(\S+)$} $line - name value tc_name tc]} {
            if {$current eq "" || $tc_name ne $name} {
                error "model: $where: \"$line\" is not a parameter line of a model"
            }
            lassign [dict get $models $current] topology parameters
            if {$name ni [parameters $topology]} {
                error "model: $where: $topology has no parameter $name"
            }
            dict set parameters $name [list [number $value $where] [number $tc $where]]
            dict set models $current [list $topology $parameters]
        } else {
            error "model: $where: unreadable line \"$line\""
        }
    }

    foreach name {rbias rbias_tc} {
        if {![dict exists $bias $name]} {
            error "model: $path has no $name"
        }
    }
    if {!([dict get $bias rbias] > 0.0)} {
        error "model: $path has a bias resistor of [dict get $bias rbias] ohm"
    }
    foreach cell $cells {
        if {![dict exists $models $cell]} {
            error "model: $path has no model of $cell"
        }
        lassign [dict get $models $cell] topology parameters
        foreach name [parameters $topology] {
            if {![dict exists $parameters $name]} {
                error "model: $path: $cell has no $name"
            }
            if {!([lindex [dict get $parameters $name] 0] > 0.0)} {
                error "model: $path: $cell has $name of [lindex [dict get $parameters $name] 0]"
            }
        }
    }
    return [dict create models $models bias [list [dict get $bias rbias] [dict get $bias rbias_tc]]]
}

proc model::number {text where} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || $value == Inf || $value == -Inf} {
        error "model: $where: \"$text\" is not a finite number"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Attenuation in dB of each complex S21
proc model::attenuations {s21} {
    return [lmap z $s21 {expr {-[sparam::db $z]}}]
}

# Largest absolute difference of two equal-length lists
proc model::largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "model: lists of [llength $first] and [llength $second] values can't be compared"
    }
    set worst 0.0
    foreach a $first b $second {
        set a [number $a "value"]
        set b [number $b "value"]
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Key and value of the largest value of a dict
proc model::worst {values} {
    if {[dict size $values] == 0} {
        error "model: no values to take the worst of"
    }
    set worst_key {}
    set worst -Inf
    dict for {key value} $values {
        set value [number $value "value of $key"]
        if {$value > $worst} {
            set worst $value
            set worst_key $key
        }
    }
    return [list $worst_key $worst]
}

# ---------------------------------------------------------------------------
# Sweep figures
# ---------------------------------------------------------------------------

# RMS attenuation error at each frequency of the sixteen states, as
# {freq rms freq rms ...}
proc model::rms_by_freq {states} {
    set freqs [dict get [lindex $states 0] freq]
    set columns {}
    foreach data $states {
        if {[dict get $data freq] ne $freqs} {
            error "model: the states are on different frequency grids"
        }
        lappend columns [attenuations [dict get $data s21]]
    }
    set result {}
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        set attens [lmap column $columns {lindex $column $i}]
        lappend result [lindex $freqs $i] [sparam::rms_error $attens]
    }
    return $result
}

# Contiguous range around centre where the RMS error is within limit, as
# {low high low_limited high_limited}. limited is 1 where the range runs to
# the end of the sweep. A miss at centre itself gives centre for both ends.
proc model::band_edges {pairs centre limit} {
    set freqs [dict keys $pairs]
    set values [dict values $pairs]
    set start -1
    for {set i 0} {$i < [llength $freqs]} {incr i} {
        if {abs([lindex $freqs $i] - $centre) < 1e-6 * $centre} {
            set start $i
        }
    }
    if {$start < 0} {
        error "model: no sweep point at $centre Hz"
    }
    if {[lindex $values $start] > $limit} {
        return [list $centre $centre 0 0]
    }
    set low $start
    while {$low > 0 && [lindex $values [expr {$low - 1}]] <= $limit} {
        incr low -1
    }
    set high $start
    while {$high < [llength $freqs] - 1 && [lindex $values [expr {$high + 1}]] <= $limit} {
        incr high
    }
    return [list [lindex $freqs $low] [lindex $freqs $high] \
        [expr {$low == 0}] [expr {$high == [llength $freqs] - 1}]]
}

proc model::value_at {pairs f} {
    dict for {freq value} $pairs {
        if {abs($freq - $f) < 1e-6 * $f} {
            return $value
        }
    }
    error "model: no sweep point at $f Hz"
}
