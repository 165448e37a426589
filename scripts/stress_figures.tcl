# ---------------------------------------------------------------------------
# stress_figures.tcl
# Peak voltages and stack splits of the off switches
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/stress_figures.tcl [DIR]
# Vgs and Vbs are taken against the lower of drain and source at each time
# point, because the off switches carry RF on both sides. The series switches
# and the bottom shunt devices sit on the strap nets (in_strap, vss_strap),
# which the extracted cells hold apart from the ports and vss behind their
# metal-4 straps, so those nets are probed.

set here [file dirname [file normalize [info script]]]
source [file join $here run_folder.tcl]
source [file join $here envelope.tcl]

# switch   state off  drain                    gate                   source                   body
set switches {
    cell_6db/M1     1111  v(xdut.xrf.xcore.x6db.in_strap)    v(xdut.xrf.xcore.x6db.g1)    v(xdut.xrf.xcore.x6db.s)            v(xdut.xrf.pw1)
    cell_6db/M2     1111  v(xdut.xrf.xcore.x6db.s)           v(xdut.xrf.xcore.x6db.g2)    v(xdut.xrf.n1)                      v(xdut.xrf.pw2)
    cell_6db/M3     0000  v(xdut.xrf.xcore.x6db.a)           v(xdut.xrf.xcore.x6db.g3)    v(xdut.xrf.xcore.x6db.m)            v(xdut.xrf.pw3)
    cell_6db/M4     0000  v(xdut.xrf.xcore.x6db.m)           v(xdut.xrf.xcore.x6db.g4)    v(xdut.xrf.xcore.x6db.vss_strap)    v(xdut.xrf.pw4)
    cell_3db/M1     1111  v(xdut.xrf.xcore.x3db.in_strap)    v(xdut.xrf.xcore.x3db.g1)    v(xdut.xrf.n2)                      v(xdut.xrf.pw5)
    cell_3db/M2     0000  v(xdut.xrf.xcore.x3db.a)           v(xdut.xrf.xcore.x3db.g2)    v(xdut.xrf.xcore.x3db.m)            v(xdut.xrf.pw6)
    cell_3db/M3     0000  v(xdut.xrf.xcore.x3db.m)           v(xdut.xrf.xcore.x3db.g3)    v(xdut.xrf.xcore.x3db.vss_strap)    v(xdut.xrf.pw7)
    cell_1p5db/M1   1111  v(xdut.xrf.xcore.x1p5db.in_strap)  v(xdut.xrf.xcore.x1p5db.g1)  v(xdut.xrf.n3)                      v(xdut.xrf.pw8)
    cell_1p5db/M2   0000  v(xdut.xrf.xcore.x1p5db.arm)       v(xdut.xrf.xcore.x1p5db.g2)  v(xdut.xrf.xcore.x1p5db.stack)      v(xdut.xrf.pw9)
    cell_1p5db/M3   0000  v(xdut.xrf.xcore.x1p5db.stack)     v(xdut.xrf.xcore.x1p5db.g3)  v(xdut.xrf.xcore.x1p5db.vss_strap)  v(xdut.xrf.pw10)
    cell_0p75db/M1  1111  v(xdut.xrf.xcore.x0p75db.in_strap) v(xdut.xrf.xcore.x0p75db.g1) v(rfout)                            v(xdut.xrf.pw11)
    cell_0p75db/M2  0000  v(xdut.xrf.xcore.x0p75db.arm)      v(xdut.xrf.xcore.x0p75db.g2) v(xdut.xrf.xcore.x0p75db.stack)     v(xdut.xrf.pw12)
    cell_0p75db/M3  0000  v(xdut.xrf.xcore.x0p75db.stack)    v(xdut.xrf.xcore.x0p75db.g3) v(xdut.xrf.xcore.x0p75db.vss_strap) v(xdut.xrf.pw13)
}

# stacks as top and bottom switch
set stacks {
    cell_6db/M1 cell_6db/M2   cell_6db/M3 cell_6db/M4   cell_3db/M2 cell_3db/M3
    cell_1p5db/M2 cell_1p5db/M3   cell_0p75db/M2 cell_0p75db/M3
}

namespace eval stress {}

proc stress::column {table name} {
    if {![dict exists $table $name]} {
        error "stress_figures: no column $name"
    }
    return [dict get $table $name]
}

# Peak Vgs, Vbs and Vds of one switch over a table
proc stress::peaks {table drain gate source body} {
    set vgs 0.0
    set vbs 0.0
    set vds 0.0
    foreach d [stress::column $table $drain] g [stress::column $table $gate] \
            s [stress::column $table $source] b [stress::column $table $body] {
        set low [expr {min($d, $s)}]
        set vgs [expr {max($vgs, $g - $low)}]
        set vbs [expr {max($vbs, $b - $low)}]
        set vds [expr {max($vds, abs($d - $s))}]
    }
    return [list $vgs $vbs $vds]
}

# Every probed node, in the order of the switch table
proc stress::probes {switches} {
    set probes {}
    foreach {name off drain gate source body} $switches {
        foreach node [list $drain $gate $source $body] {
            if {$node ni $probes} {
                lappend probes $node
            }
        }
    }
    return $probes
}

if {![info exists argv0] || [file tail $argv0] ne [file tail [info script]]} {
    return
}

set folder [run_folder $argv stress_figures]

set worst_vgs   0.0
set worst_vbs   0.0
set worst_share 0.0
foreach {code label} {0 0000 15 1111} {
    set table [envelope::read_columns [file join $folder stress_$code.txt]]
    foreach {name off drain gate source body} $switches {
        if {$off ne $label} {
            continue
        }
        lassign [stress::peaks $table $drain $gate $source $body] vgs vbs vds
        set peak($name) $vds
        set worst_vgs [expr {max($worst_vgs, $vgs)}]
        set worst_vbs [expr {max($worst_vbs, $vbs)}]
        puts [format "state %s %-15s Vgs %.3f V  Vbs %.3f V  Vds %.3f V" $label $name $vgs $vbs $vds]
    }
    foreach {top bottom} $stacks {
        if {[info exists peak($top)] && [info exists peak($bottom)]} {
            set share [expr {100.0 * $peak($top) / ($peak($top) + $peak($bottom))}]
            set worst_share [expr {max($worst_share, $share)}]
            puts [format "state %s stack %s over %s: top takes %.1f%%" $label $top $bottom $share]
        }
    }
    array unset peak
}

puts [format "stress_vgs_v = %.3f" $worst_vgs]
puts [format "stress_vbs_v = %.3f" $worst_vbs]
puts [format "stress_top_share_pct = %.1f" $worst_share]
