# ---------------------------------------------------------------------------
# compression_extended.test
# Tests of the extended compression figures on synthetic runs
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]

set pi      [expr {acos(-1.0)}]
set carrier 3.1e9

# Synthetic run folders go under TMPDIR, never into the checkout, and are
# removed when the file ends.
set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        crustep_extended_[pid]]
file delete -force $base
file mkdir $base

proc scratch {name} {
    set folder [file join $::base $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc figures {folder} {
    return [exec tclsh [file join $::scripts compression_extended_figures.tcl] $folder 2>@1]
}

proc figure {output name} {
    if {![regexp -line "^$name *= *(\\S+)" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

# Every net that the figure script reads
set nets {
    v(rfin) v(xdut.xrf.n1) v(xdut.xrf.n2) v(xdut.xrf.n3) v(rfout)
    v(xdut.xrf.xcore.x6db.in_strap) v(xdut.xrf.xcore.x6db.s) v(xdut.xrf.xcore.x6db.a)
    v(xdut.xrf.xcore.x6db.m) v(xdut.xrf.xcore.x6db.vss_strap) v(xdut.xrf.xcore.x6db.g1)
    v(xdut.xrf.xcore.x6db.g2) v(xdut.xrf.xcore.x6db.g3) v(xdut.xrf.xcore.x6db.g4)
    v(xdut.xrf.xcore.x3db.in_strap) v(xdut.xrf.xcore.x3db.a) v(xdut.xrf.xcore.x3db.m)
    v(xdut.xrf.xcore.x3db.vss_strap) v(xdut.xrf.xcore.x3db.g1) v(xdut.xrf.xcore.x3db.g2)
    v(xdut.xrf.xcore.x3db.g3)
    v(xdut.xrf.xcore.x1p5db.in_strap) v(xdut.xrf.xcore.x1p5db.arm) v(xdut.xrf.xcore.x1p5db.stack)
    v(xdut.xrf.xcore.x1p5db.vss_strap) v(xdut.xrf.xcore.x1p5db.g1) v(xdut.xrf.xcore.x1p5db.g2)
    v(xdut.xrf.xcore.x1p5db.g3)
    v(xdut.xrf.xcore.x0p75db.in_strap) v(xdut.xrf.xcore.x0p75db.arm) v(xdut.xrf.xcore.x0p75db.stack)
    v(xdut.xrf.xcore.x0p75db.vss_strap) v(xdut.xrf.xcore.x0p75db.g1) v(xdut.xrf.xcore.x0p75db.g2)
    v(xdut.xrf.xcore.x0p75db.g3)
}
for {set island 1} {$island <= 13} {incr island} {
    lappend nets v(xdut.xrf.pw$island) v(xdut.xrf.dnw$island)
}

# Steps of 20 ns at the given powers and gains (dB). A switch is stressed by
# a drain swing of amplitude(P) = peak at +10 dBm scaled with the power, its
# gate at half the drain, so its Vds peak is that amplitude; levels gives the
# constant level of a p-well at each step.
proc write_run {path powers gains {stressed {}} {levels {}} {skip {}}} {
    global carrier pi nets
    set period [expr {1.0 / $carrier}]
    set columns [lsearch -all -inline -not -exact $nets $skip]
    set channel [open $path w]
    puts $channel "time v(env) v(source) v(pout) [join $columns]"
    set step 0
    foreach power $powers gain $gains {
        set emf   [expr {2.0 * sqrt(0.1 * pow(10, $power / 10.0))}]
        set scale [expr {pow(10, ($power - 10.0) / 20.0)}]
        set start [expr {$step * 20e-9 + 1e-9}]
        set end   [expr {($step + 1) * 20e-9}]
        set first [expr {$end - 17 * $period}]

        set fixed [dict create]
        foreach column $columns {
            dict set fixed $column 0.0
        }
        foreach {net level} $levels {
            dict set fixed $net [lindex $level $step]
        }

        set times [list [expr {$start - 0.5e-9}] $start]
        for {set i 0} {$i <= 17 * 16} {incr i} {
            lappend times [expr {$first + $i * $period / 16.0}]
        }
        set index 0
        foreach t $times {
            set level [expr {$index == 0 ? 0.99 * $emf : $emf}]
            set phase [expr {2 * $pi * $carrier * ($t - $first)}]
            set source [expr {$emf * sin(2 * $pi * $carrier * $t)}]
            set values [dict merge $fixed]
            foreach {drain gate peak} $stressed {
                set swing [expr {$peak * $scale * cos($phase)}]
                dict set values $drain $swing
                dict set values $gate [expr {0.5 * $swing}]
            }
            set row [list $t $level $source [expr {pow(10, $gain / 20.0) * $source}]]
            foreach column $columns {
                lappend row [dict get $values $column]
            }
            puts $channel [join $row " "]
            incr index
        }
        incr step
    }
    close $channel
}

set x6db_m3  {v(xdut.xrf.xcore.x6db.a) v(xdut.xrf.xcore.x6db.g3)}
set x0p75_m2 {v(xdut.xrf.xcore.x0p75db.arm) v(xdut.xrf.xcore.x0p75db.g2)}
set x6db_m1  {v(xdut.xrf.xcore.x6db.in_strap) v(xdut.xrf.xcore.x6db.g1)}

set powers  {0 12 18 20 21 22}
set flat    {-8 -8 -8 -8.2 -8.5 -8.8}
set quiet   {-19.5 -19.5 -19.5 -19.5 -19.5 -19.5}

# ---------------------------------------------------------------------------
# Rating and P1dB
# ---------------------------------------------------------------------------

# 0.5 V at +10 dBm reaches 1.8 V at 10 + 20 log10(3.6) = 21.126 dBm
test extended-1.1 {rating passed between steps, P1dB limited by it} -body {
    set folder [scratch rating]
    write_run [file join $folder compression_0.txt] $powers $flat [list {*}$x6db_m3 0.5]
    write_run [file join $folder compression_15.txt] $powers $quiet [list {*}$x6db_m1 0.3]
    set output [figures $folder]
    list [figure $output rating_power_0000_dbm] [figure $output p1db_in_0000_dbm] \
         [regexp {state 0000: P1dB above 21.13 dBm, limited by the devices' rating} $output] \
         [regexp {state 1111: no switch passes 1.8 V up to 22.0 dBm} $output] \
         [figure $output p1db_in_1111_dbm]
} -result {21.13 21.13 1 1 22.00}

test extended-1.2 {P1dB below the rating, gain falling} -body {
    set folder [scratch falling]
    write_run [file join $folder compression_0.txt] $powers {-8 -8 -8.1 -8.7 -9.2 -10} \
            [list {*}$x6db_m3 0.5]
    write_run [file join $folder compression_15.txt] $powers $quiet
    set output [figures $folder]
    list [figure $output p1db_in_0000_dbm] [figure $output rating_power_0000_dbm] \
         [regexp {state 0000: P1dB 20.60 dBm, gain falls} $output]
} -result {20.60 21.13 1}

test extended-1.3 {P1dB below the rating, gain rising} -body {
    set folder [scratch rising]
    write_run [file join $folder compression_0.txt] $powers $flat
    write_run [file join $folder compression_15.txt] $powers {-19.5 -19.5 -19.3 -18.9 -18.3 -18} \
            [list {*}$x6db_m1 0.5]
    set output [figures $folder]
    list [figure $output p1db_in_1111_dbm] [regexp {state 1111: P1dB 20.67 dBm, gain rises} $output]
} -result {20.67 1}

test extended-1.4 {a 1 dB move past the rating is still a bound} -body {
    set folder [scratch late]
    write_run [file join $folder compression_0.txt] $powers {-8 -8 -8 -8.2 -8.5 -9.5} \
            [list {*}$x6db_m3 0.5]
    write_run [file join $folder compression_15.txt] $powers $quiet
    set output [figures $folder]
    list [figure $output p1db_in_0000_dbm] [regexp {limited by the devices' rating} $output]
} -result {21.13 1}

test extended-1.5 {the worst switch is found in either order} -body {
    set a [scratch first]
    write_run [file join $a compression_0.txt] $powers $flat [list {*}$x6db_m3 0.5 {*}$x0p75_m2 0.4]
    write_run [file join $a compression_15.txt] $powers $quiet
    set b [scratch second]
    write_run [file join $b compression_0.txt] $powers $flat [list {*}$x6db_m3 0.4 {*}$x0p75_m2 0.5]
    write_run [file join $b compression_15.txt] $powers $quiet
    set one [figures $a]
    set two [figures $b]
    list [figure $one rating_power_0000_dbm] [figure $two rating_power_0000_dbm] \
         [regexp {22.0 dBm: .*Vds 1.991 V \(cell_6db/M3\)} $one] \
         [regexp {22.0 dBm: .*Vds 1.991 V \(cell_0p75db/M2\)} $two]
} -result {21.13 21.13 1 1}

# ---------------------------------------------------------------------------
# Junction onset
# ---------------------------------------------------------------------------

# A level of 5 mV at 12 dBm and 50 mV from 18 dBm crosses 10 mV at
# 12 + 6 log(2)/log(10) = 13.81 dBm
test extended-2.1 {body level moves between 12 and 18 dBm} -body {
    set folder [scratch onset]
    write_run [file join $folder compression_0.txt] $powers $flat [list {*}$x6db_m3 0.5] \
            {v(xdut.xrf.pw3) {0 -0.005 -0.05 -0.05 -0.05 -0.05}}
    write_run [file join $folder compression_15.txt] $powers $quiet
    set output [figures $folder]
    list [figure $output junction_onset_0000_dbm] \
         [regexp {between 12.0 and 18.0 dBm \(body of cell_6db/M3 moved 50.0 mV at 18.0 dBm\)} $output] \
         [regexp {state 1111: no off-switch level moves by 10 mV} $output]
} -result {13.81 1 1}

test extended-2.2 {the level of an on switch is left out} -body {
    set folder [scratch on_switch]
    write_run [file join $folder compression_0.txt] $powers $flat [list {*}$x6db_m3 0.5] \
            {v(xdut.xrf.pw1) {0 -0.5 -0.5 -0.5 -0.5 -0.5}}
    write_run [file join $folder compression_15.txt] $powers $quiet
    regexp {state 0000: no off-switch level moves} [figures $folder]
} -result 1

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test extended-3.1 {a missing state fails} -body {
    set folder [scratch missing]
    write_run [file join $folder compression_0.txt] {0 12} {-8 -8}
    figures $folder
} -returnCodes error -match glob -result {*cannot open*compression_15.txt*}

test extended-3.2 {a missing probe fails} -body {
    set folder [scratch probe]
    write_run [file join $folder compression_0.txt] {0 12} {-8 -8} {} {} v(xdut.xrf.dnw7)
    write_run [file join $folder compression_15.txt] {0 12} {-8 -8}
    figures $folder
} -returnCodes error -match glob -result {*no column v(xdut.xrf.dnw7)*}

test extended-3.3 {a garbled table fails} -body {
    set folder [scratch garbled]
    set channel [open [file join $folder compression_0.txt] w]
    puts $channel "time v(env) v(source) v(pout)\n0 1 0 x"
    close $channel
    figures $folder
} -returnCodes error -match glob -result {*not a finite number*}

test extended-3.4 {a single power step fails} -body {
    set folder [scratch single]
    write_run [file join $folder compression_0.txt] {12} {-8}
    write_run [file join $folder compression_15.txt] {12} {-8}
    figures $folder
} -returnCodes error -match glob -result {*state 0000 has 1 power steps, at least 2 are needed*}

file delete -force $base
cleanupTests
