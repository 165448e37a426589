# ---------------------------------------------------------------------------
# run.tcl
# OpenROAD flow and final checks of the converter
# ---------------------------------------------------------------------------

package require json

namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Extraction rules of each corner: slow with maximum RC, fast with minimum
    variable rcx {
        slow rules.openrcx.sky130A.max.calibre
        fast rules.openrcx.sky130A.min.calibre
    }

    variable cores 2
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Figures of one corner written by sta.tcl, each exactly once
proc flow::corner_figures {path} {
    set text [read_text $path]
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$path: unreadable line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$path: $name given twice"
        }
        dict set result $name $value
    }
    foreach name {corner setup_slack_ns hold_slack_ns antenna_violations} {
        if {![dict exists $result $name]} {
            error "$path: no $name"
        }
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        dict set result $name [number [dict get $result $name] "$path: $name"]
    }
    set antennas [dict get $result antenna_violations]
    if {![regexp {^\d+$} $antennas]} {
        error "$path: antenna_violations is not a count: '$antennas'"
    }
    return $result
}

# Violations left by the detailed router: its metric, which must agree with
# the markers in its DRC report
proc flow::route_drc {metrics_path report_path} {
    set text [read_text $metrics_path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$metrics_path: not a JSON metric file: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$metrics_path: no $key"
    }
    set count [dict get $metrics $key]
    if {![regexp {^\d+$} $count]} {
        error "$metrics_path: $key is not a count: '$count'"
    }
    set markers [regexp -all -line {^\s*violation type:} [read_text $report_path]]
    if {$markers != $count} {
        error "$report_path holds $markers violations, the router reported $count"
    }
    return $count
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [expr {double([tcl::mathfunc::min {*}$values])}]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

proc flow::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Liberty files of the flow's corners, as config.mk gives them
proc flow::corner_libs {config} {
    set query "include $config\n"
    foreach corner {slow fast} {
        set name [string toupper $corner]_LIB_FILES
        append query "$corner:\n\t@echo $corner \$($name)\n"
    }
    set libs {}
    foreach corner {slow fast} {
        set line [exec make --no-print-directory -s -f - $corner << $query]
        set files [lrange $line 1 end]
        if {[lindex $line 0] ne $corner || [llength $files] != 1} {
            error "config.mk gives '$line' for the $corner corner, expected one library"
        }
        if {![file readable [lindex $files 0]]} {
            error "cannot read [lindex $files 0]"
        }
        dict set libs $corner [lindex $files 0]
    }
    return $libs
}

proc flow::main {arguments} {
    variable here
    variable root
    variable rcx
    variable cores

    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh flow/run.tcl ?FOLDER?"
        exit 2
    }
    source [file join $root scripts run_folder.tcl]
    set folder [file normalize [run_folder $arguments run.tcl]]

    if {[catch {
        set flow_home [environment FLOW_HOME]
        set pdk_root [environment PDK_ROOT]
        set config [file join $here config.mk]

        # The flags and variables of a calling make must not reach the flow
        foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
            unset -nocomplain ::env($name)
        }
        set libs [corner_libs $config]

        # Stock flow, in the run folder, from nothing
        file mkdir $folder
        cd $folder
        foreach stage {logs objects reports results} {
            file delete -force [file join $folder $stage]
        }
        set ::env(TMPDIR) /tmp
        set flow_log [file join $folder flow.log]
        if {[catch {exec make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config \
                        NUM_CORES=$cores >& $flow_log} message]} {
            set lines [split [read_text $flow_log] \n]
            error "the flow failed: $message\n[join [lrange $lines end-30 end] \n]"
        }
        set results [file join $folder results sky130hd crustep_spi base]
        set reports [file join $folder reports sky130hd crustep_spi base]
        set logs    [file join $folder logs sky130hd crustep_spi base]

        # Final timing, one corner a session
        set figures {}
        foreach corner {slow fast} {
            set report [file join $folder sta_$corner.txt]
            set ::env(CRUSTEP_STA_CORNER) $corner
            set ::env(CRUSTEP_STA_ODB)    [file join $results 6_final.odb]
            set ::env(CRUSTEP_STA_LIB)    [dict get $libs $corner]
            set ::env(CRUSTEP_STA_RCX)    [file join $pdk_root sky130A libs.tech openlane \
                                               [dict get $rcx $corner]]
            set ::env(CRUSTEP_STA_SDC)    [file join $here constraint.sdc]
            set ::env(CRUSTEP_STA_SPEF)   [file join $folder 6_final_$corner.spef]
            set ::env(CRUSTEP_STA_REPORT) $report
            file delete -force $report
            set sta_log [file join $folder sta_$corner.log]
            if {[catch {exec openroad -exit -no_init -threads $cores \
                            [file join $here sta.tcl] >& $sta_log} message]} {
                set lines [split [read_text $sta_log] \n]
                error "timing at $corner failed: $message\n[join [lrange $lines end-20 end] \n]"
            }
            set values [corner_figures $report]
            if {[dict get $values corner] ne $corner} {
                error "$report is for corner [dict get $values corner]"
            }
            dict set figures $corner $values
        }

        set drc [route_drc [file join $logs 5_2_route.json] \
                           [file join $reports 5_route_drc.rpt]]
        set antennas [dict get $figures slow antenna_violations]
        set setup {}
        set hold {}
        foreach corner {slow fast} {
            lappend setup [dict get $figures $corner setup_slack_ns]
            lappend hold  [dict get $figures $corner hold_slack_ns]
            puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures $corner setup_slack_ns]]
            puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures $corner hold_slack_ns]]
        }
        puts "route_drc = $drc"
        puts "antenna_violations = $antennas"
        puts "route_violations = [expr {$drc + $antennas}]"
        puts [format "setup_slack_ns = %.3f" [worst $setup]]
        puts [format "hold_slack_ns = %.3f" [worst $hold]]
    } message]} {
        puts stderr "flow: $message"
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    flow::main $argv
}
