# ---------------------------------------------------------------------------
# decks.tcl
# ngspice decks and runs of the model bench
# ---------------------------------------------------------------------------

namespace eval decks {
    # Cells in signal order, largest step first, with their topologies
    variable cells {
        cell_6db     bridged_t
        cell_3db     bridged_t
        cell_1p5db   switched_t
        cell_0p75db  switched_t
    }
}

proc decks::cell_names {} {
    variable cells
    return [dict keys $cells]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Writes NAME.sp into folder and runs it there, so that wrs2p writes its
# relative, lower-case file names into it. Fails on a non-zero exit and on
# any error line in the log.
proc decks::run {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel [string trimleft $text "\n"]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here

    if {[catch {open $log r} channel]} {
        error "decks: ngspice left no log for $deck"
    }
    set output [read $channel]
    close $channel
    if {$status != 0} {
        error "decks: ngspice failed on $deck ($message), see $log"
    }
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*error|simulation interrupted|aborted} $line]} {
            error "decks: $deck: $line"
        }
    }
    return $output
}

# File tag of a temperature: m40c, 27c
proc decks::tag {temp} {
    set text [format %g $temp]
    return "[string map {- m . p} $text]c"
}

# ---------------------------------------------------------------------------
# Project netlists
# ---------------------------------------------------------------------------

proc decks::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "decks: cannot open \"$path\": $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined
proc decks::joined_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Island numbers of each cell, from its instance in rf_core
proc decks::cell_islands {root} {
    set names [cell_names]
    set path [file join $root spice rf_core.spice]
    set islands {}
    foreach line [joined_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        if {[string index [lindex $words 0] 0] ne "X" || $cell ni $names} {
            continue
        }
        set numbers {}
        foreach {pw dnw} [lrange $words 7 end-1] {
            if {![regexp {^pw(\d+)$} $pw - number] || $dnw ne "dnw$number"} {
                error "decks: $path: $cell has island nets \"$pw $dnw\""
            }
            lappend numbers $number
        }
        dict set islands $cell $numbers
    }
    foreach cell $names {
        if {![dict exists $islands $cell] || [llength [dict get $islands $cell]] == 0} {
            error "decks: $path has no instance of $cell with its islands"
        }
    }
    return $islands
}

# Diode lines of each island from the islands subcircuit of crustep_rf, as
# {pw line dn line} with the substrate on node 0
proc decks::island_diodes {root} {
    set path [file join $root spice crustep_rf.spice]
    set diodes {}
    foreach line [joined_lines [read_file $path]] {
        if {[regexp {^XDpw(\d+)\s+pw(\d+)\s+dnw(\d+)\s+(sky130_fd_pr__model__parasitic__diode_pw2dn\s+area=\S+\s+perim=\S+)\s*$} \
                $line - number pw dnw device]} {
            regsub -all {\s+} $device " " device
            if {$pw != $number || $dnw != $number} {
                error "decks: $path: \"$line\" joins another island"
            }
            dict set diodes $number pw "XDpw$number pw$number dnw$number $device"
        } elseif {[regexp {^XDdn(\d+)\s+vss\s+dnw(\d+)\s+(sky130_fd_pr__model__parasitic__diode_ps2dn\s+area=\S+\s+perim=\S+)\s*$} \
                $line - number dnw device]} {
            regsub -all {\s+} $device " " device
            if {$dnw != $number} {
                error "decks: $path: \"$line\" joins another island"
            }
            dict set diodes $number dn "XDdn$number 0 dnw$number $device"
        }
    }
    return $diodes
}

# Device and parameters of rf_core's input bias resistor
proc decks::bias_device {root} {
    set path [file join $root spice rf_core.spice]
    foreach line [joined_lines [read_file $path]] {
        if {[regexp {^XRbin\s+rfin\s+vss\s+vss\s+(.+?)\s*$} $line - device]} {
            return $device
        }
    }
    error "decks: $path has no bias resistor XRbin"
}

# Port count of a cell's .subckt in a netlist
proc decks::port_count {netlist cell} {
    foreach line [joined_lines [read_file $netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [expr {[llength $words] - 2}]
        }
    }
    error "decks: $netlist has no .subckt $cell"
}

# ---------------------------------------------------------------------------
# Decks on the extracted cells
# ---------------------------------------------------------------------------

# One cell between 50 ohm ports with its own island diodes, reference state
# (bit 0) and attenuation state (bit 1), written as CELL_TAG_BIT.s2p. The
# operating point must hold the ports and p-wells at 0 V and the islands at
# vdd.
proc decks::cell_deck {cell numbers diodes header netlist temp freqs} {
    lassign $freqs count low high
    set tag [tag $temp]
    set nets {}
    set lines {}
    foreach number $numbers {
        if {![dict exists $diodes $number pw] || ![dict exists $diodes $number dn]} {
            error "decks: crustep_rf has no diodes for island $number of $cell"
        }
        lappend nets pw$number dnw$number
        lappend lines [dict get $diodes $number pw] [dict get $diodes $number dn]
    }
    set offsets {abs(v(in)) abs(v(out))}
    set altered {}
    foreach number $numbers {
        lappend offsets "abs(v(pw$number))" "abs(v(dnw$number) - v(vdd))"
        lappend altered "  altermod xdpw$number:diodeint rs = 0" \
            "  altermod xddn$number:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs = 0"
    }

    return [string map [list @CELL@ $cell @TEMP@ [format %g $temp] @TAG@ $tag \
        @HEADER@ $header @NETLIST@ $netlist @NETS@ [join $nets] \
        @DIODES@ [join $lines "\n"] @ALTERED@ [join $altered "\n"] \
        @OFFSETS@ [join $offsets " + "] \
        @COUNT@ $count @LOW@ $low @HIGH@ $high] {
@CELL@ alone between 50 ohm ports at @TEMP@ C
.include @HEADER@
.include @NETLIST@
.temp @TEMP@

.param bit = 0
Vdd   vdd 0 {vdd}
Vse   se  0 {vdd*(1-bit)}
Vsh   sh  0 {vdd*bit}

Xcell in out se sh vdd 0 @NETS@ @CELL@
@DIODES@

Vport1 in  0 dc 0 ac 1 portnum 1 z0=50
Vport2 out 0 dc 0 ac 1 portnum 2 z0=50

.control
set num_threads=1
foreach state 0 1
  alterparam bit = $state
  reset
  * pico-ohm series resistance of the kit's junction diodes removed
@ALTERED@
  op
  let offset = @OFFSETS@
  if offset > 1e-3
    echo "Error: false operating point, the ports and wells sum to $&offset V off their levels"
  end
  sp lin @COUNT@ @LOW@ @HIGH@
  let Rbase = 50
  set touchstone = @CELL@_@TAG@_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end}]
}

# rf_core's node bias resistor alone, printed as bias_resistance
proc decks::bias_deck {device header temp} {
    return [string map [list @DEVICE@ $device @HEADER@ $header @TEMP@ [format %g $temp]] {
rf_core node bias resistor at @TEMP@ C
.include @HEADER@
.temp @TEMP@

Vbias  bias 0 dc 0.1
XRbias bias 0 0 @DEVICE@

.control
set num_threads=1
op
let resistance = -v(bias) / i(vbias)
echo "bias_resistance $&resistance"
.endc
.end}]
}

# Resistance printed by bias_deck
proc decks::bias_resistance {output} {
    if {![regexp -line {^bias_resistance\s+(\S+)\s*$} $output - value]
            || ![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        error "decks: the bias deck printed no positive resistance"
    }
    return $value
}

# benches/core_sparam.sp as it is, on the corner's models and cells
proc decks::core_deck {root header netlist} {
    set text [read_file [file join $root benches core_sparam.sp]]
    set title [lindex [split $text "\n"] 0]
    set body [join [lrange [split $text "\n"] 1 end] "\n"]
    set body [string map [list {$ROOT} $root] $body]
    return "$title\n.include $header\n.include $netlist\n$body"
}

# benches/core_sparam.sp on rf_core's own flat extraction in place of the
# cascade of rf_core.spice, with the same islands, ports and bias
proc decks::drawn_core_deck {root header core} {
    set text [read_file [file join $root benches core_sparam.sp]]
    set lines [split $text "\n"]
    set include [lsearch -all -regexp $lines {^\.include\s+\$ROOT/spice/rf_core\.spice\s*$}]
    if {[llength $include] != 1} {
        error "decks: benches/core_sparam.sp has no single .include of spice/rf_core.spice"
    }
    set lines [lreplace $lines $include $include ".include $core"]
    set title "[lindex $lines 0], rf_core extracted whole"
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    return "$title\n.include $header\n$body"
}

# rf_core's flat extraction as make merged writes it. Its head must list a
# dropped pwN-dnwN and dnwN-vss capacitor for every island, and its body
# must keep neither, so that the kit's diodes alone carry the junctions.
proc decks::drawn_core {path islands} {
    if {![file readable $path]} {
        error "decks: no extraction of rf_core at $path (make merged)"
    }
    set dropped {}
    set kept {}
    set subckt 0
    foreach line [joined_lines [read_file $path]] {
        if {[regexp -nocase {^\.subckt\s+rf_core\s} $line]} {
            set subckt 1
        }
        if {[regexp -nocase {^\*\s+(c\w*)\s+(\S+)\s+(\S+)\s+[-+0-9.e]+[a-z]*\s*$} $line - name a b]} {
            lappend dropped [lsort [string tolower [list $a $b]]]
        } elseif {[regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s} $line - name a b]} {
            lappend kept [lsort [string tolower [list $a $b]]]
        }
    }
    if {!$subckt} {
        error "decks: $path has no .subckt rf_core"
    }
    foreach number $islands {
        foreach pair [list [list dnw$number pw$number] [list dnw$number vss]] {
            if {$pair ni $dropped} {
                error "decks: $path does not list the [join $pair -] capacitor as dropped"
            }
            if {$pair in $kept} {
                error "decks: $path still holds a [join $pair -] capacitor"
            }
        }
    }
    return $path
}

# ---------------------------------------------------------------------------
# Decks on the model
# ---------------------------------------------------------------------------

# One fitted cell alone between 50 ohm ports, both states
proc decks::model_cell_deck {cell osdi parameters temp freqs} {
    lassign $freqs count low high
    return [string map [list @CELL@ $cell @OSDI@ $osdi @PARAMETERS@ $parameters \
        @TEMP@ [format %g $temp] @TAG@ [tag $temp] @COUNT@ $count @LOW@ $low @HIGH@ $high] {
model of @CELL@ alone between 50 ohm ports at @TEMP@ C
.include @PARAMETERS@
.temp @TEMP@

.param bit = 0
Ncell in out 0 @CELL@_fit bit={bit}

Vport1 in  0 dc 0 ac 1 portnum 1 z0=50
Vport2 out 0 dc 0 ac 1 portnum 2 z0=50

.control
pre_osdi @OSDI@
set num_threads=1
foreach state 0 1
  alterparam bit = $state
  reset
  sp lin @COUNT@ @LOW@ @HIGH@
  let Rbase = 50
  set touchstone = model_@CELL@_@TAG@_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end}]
}

# The model's cascade in its sixteen states, written as state_N.s2p. With
# pads, between pads and lines as in benches/sparam.sp, else 50 ohm at the
# core's edge as in benches/core_sparam.sp.
proc decks::model_deck {root osdi parameters temp freqs pads} {
    lassign $freqs count low high
    if {$pads} {
        set title "crustep model between pads and lines at [format %g $temp] C"
        set network [string map [list @ROOT@ $root] {
.include @ROOT@/spice/pads.spice

Vport1 pin  0 dc 0 ac 1 portnum 1 z0=50
Xpadin  pin 0 rfpad
Xlinein pin rfin 0 rfline

Xmodel rfin rfout 0 crustep_model

Xlineout rfout pout 0 rfline
Xpadout  pout 0 rfpad
Vport2 pout 0 dc 0 ac 1 portnum 2 z0=50}]
    } else {
        set title "crustep model core between 50 ohm ports at [format %g $temp] C"
        set network {
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0=50
Xmodel rfin rfout 0 crustep_model
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0=50}
    }

    return [string map [list @TITLE@ $title @ROOT@ $root @OSDI@ $osdi \
        @PARAMETERS@ $parameters @TEMP@ [format %g $temp] @NETWORK@ $network \
        @COUNT@ $count @LOW@ $low @HIGH@ $high] {@TITLE@
.include @ROOT@/benches/code_bits.spice
.include @PARAMETERS@
.include @ROOT@/model/crustep_model.spice
.temp @TEMP@
@NETWORK@

.control
pre_osdi @OSDI@
set num_threads=1
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $state
  reset
  sp lin @COUNT@ @LOW@ @HIGH@
  let Rbase = 50
  set touchstone = state_{$state}.s2p
  wrs2p $touchstone
end
.endc
.end}]
}

# The sixteen states that a deck wrote in folder, as touchstone::read gives
proc decks::read_states {folder} {
    set states {}
    for {set code 0} {$code < 16} {incr code} {
        lappend states [touchstone::read [file join $folder state_$code.s2p]]
    }
    return $states
}

# Attenuation of each state at the point nearest f
proc decks::attenuations_at {states f} {
    set result {}
    foreach data $states {
        set freqs [dict get $data freq]
        set nearest 0
        for {set i 1} {$i < [llength $freqs]} {incr i} {
            if {abs([lindex $freqs $i] - $f) < abs([lindex $freqs $nearest] - $f)} {
                set nearest $i
            }
        }
        if {abs([lindex $freqs $nearest] - $f) > 1e-6 * $f} {
            error "decks: no point at $f Hz, nearest is [lindex $freqs $nearest] Hz"
        }
        lappend result [expr {-[sparam::db [lindex [dict get $data s21] $nearest]]}]
    }
    return $result
}
