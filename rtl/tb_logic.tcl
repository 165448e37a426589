# ---------------------------------------------------------------------------
# tb_logic.tcl
# Logic bench and reset test of the converter
# ---------------------------------------------------------------------------

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Bench, its figures and the figure that must be above zero
    variable benches {
        tb_crustep_spi       {checks failures}  checks
        tb_crustep_spi_reset {reset_unknowns}   {}
    }
}

# A figure printed exactly once as "name = N", N a whole number
proc logic::figure {text name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        error "no figure $name"
    }
    if {[llength $lines] > 1} {
        error "figure $name printed [llength $lines] times"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$name\\s*=\\s*(\\d+)$" $line -> value]} {
        error "figure $name is not a count: '$line'"
    }
    return [scan $value %d]
}

proc logic::figures {text names} {
    set result {}
    foreach name $names {
        dict set result $name [figure $text $name]
    }
    return $result
}

proc logic::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Compile with Icarus and run; the log of each step stays in the folder
proc logic::run {folder bench} {
    variable root
    set image [file join $folder $bench.vvp]
    set compile_log [file join $folder $bench.compile.log]
    set run_log [file join $folder $bench.log]
    file delete -force $image $run_log

    if {[catch {exec iverilog -g2012 -Wall -o $image -s $bench \
                    [file join $root rtl $bench.sv] \
                    [file join $root rtl crustep_spi.sv] >& $compile_log} message]} {
        error "iverilog failed on $bench: $message\n[read_file $compile_log]"
    }
    if {[catch {exec vvp -n $image >& $run_log} message]} {
        error "vvp failed on $bench: $message\n[read_file $run_log]"
    }
    return [read_file $run_log]
}

proc logic::main {arguments} {
    variable benches
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh rtl/tb_logic.tcl ?FOLDER?"
        exit 2
    }
    source [file join $logic::root scripts run_folder.tcl]
    set folder [file normalize [run_folder $arguments tb_logic.tcl]]
    file mkdir $folder

    set status 0
    foreach {bench names positive} $benches {
        if {[catch {
            set values [figures [run $folder $bench] $names]
            if {$positive ne "" && [dict get $values $positive] == 0} {
                error "$bench made no $positive"
            }
            dict for {name value} $values {
                puts "$name = $value"
            }
        } message]} {
            puts stderr "tb_logic: $message"
            set status 1
        }
    }
    exit $status
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    logic::main $argv
}
