# ---------------------------------------------------------------------------
# sweep.tcl
# Fine sweep of the model over frequency and temperature
# ---------------------------------------------------------------------------
# Usage: tclsh model/sweep.tcl OSDI FOLDER CORNER...
# Each FOLDER/CORNER holds the model_parameters.spice of that corner's model
# bench. The CSV files and summary.md are written into FOLDER.

set root [file normalize [pwd]]
source [file join $root scripts touchstone.tcl]
source [file join $root scripts sparam.tcl]
source [file join $root model model.tcl]
source [file join $root model decks.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# 2 to 4.5 GHz in 20 MHz steps, so that 2.7, 3.1 and 3.5 GHz are points
set sweep_freqs {126 2e9 4.5e9}
set band_low    2.7e9
set band_high   3.5e9
set centre      3.1e9
set limit_db    0.5
set temps       {}
for {set t -40} {$t <= 85} {incr t 5} {
    lappend temps $t
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc commit {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} hash]} {
        return "outside git"
    }
    if {![catch {exec git -C $::root status --porcelain --untracked-files=no} changes]
            && $changes ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

proc main {arguments} {
    global root sweep_freqs band_low band_high centre limit_db temps
    if {[llength $arguments] < 3} {
        error "usage: tclsh model/sweep.tcl OSDI FOLDER CORNER..."
    }
    set arguments [lassign $arguments osdi folder]
    set osdi [file normalize $osdi]
    set folder [file normalize $folder]
    if {![file exists $osdi]} {
        error "no compiled model $osdi"
    }

    set by_temp {}
    set by_freq {}
    set edges {}
    set misses {}
    set summary {}
    foreach corner $arguments {
        set parameters [file join $folder $corner model_parameters.spice]
        model::read_models $parameters [decks::cell_names]

        set worst -1.0
        foreach t $temps {
            set run_folder [file join $folder $corner [decks::tag $t]]
            file delete -force $run_folder
            decks::run $run_folder sweep \
                [decks::model_deck $root $osdi $parameters $t $sweep_freqs 1]
            set states [decks::read_states $run_folder]

            set band [dict get [sparam::figures $states $band_low $band_high] rms_atten_error_db]
            lappend by_temp [format "%s,%g,%.4f" $corner $t $band]
            if {$band > $worst} {
                set worst $band
                set worst_temp $t
            }
            if {$band > $limit_db} {
                lappend misses [format "%s at %g C: %.3f dB" $corner $t $band]
            }

            set pairs [model::rms_by_freq $states]
            dict for {f value} $pairs {
                lappend by_freq [format "%s,%g,%.3f,%.4f" $corner $t [expr {$f / 1e9}] $value]
            }
            lassign [model::band_edges $pairs $centre $limit_db] low high low_limited high_limited
            lappend edges [format "%s,%g,%.4f,%.4f,%.3f,%.3f,%d,%d" $corner $t \
                [model::value_at $pairs $band_low] [model::value_at $pairs $band_high] \
                [expr {$low / 1e9}] [expr {$high / 1e9}] $low_limited $high_limited]
            if {![info exists narrowest($corner)] || $high - $low < [lindex $narrowest($corner) 1] - [lindex $narrowest($corner) 0]} {
                set narrowest($corner) [list $low $high $t]
            }
        }
        lassign $narrowest($corner) low high narrow_temp
        lappend summary [format "| %s | %.3f | %g | %.2f to %.2f | %g |" $corner $worst $worst_temp \
            [expr {$low / 1e9}] [expr {$high / 1e9}] $narrow_temp]
        puts [format "%-8s worst RMS attenuation error %.4f dB at %g C" $corner $worst $worst_temp]
    }

    # Tables
    set files [list \
        rms_vs_temp.csv  "corner,temp_c,rms_atten_error_db" $by_temp \
        rms_vs_freq.csv  "corner,temp_c,freq_ghz,rms_atten_error_db" $by_freq \
        band_edges.csv   "corner,temp_c,rms_2g7_db,rms_3g5_db,low_edge_ghz,high_edge_ghz,low_at_sweep_end,high_at_sweep_end" $edges]
    foreach {name head rows} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $head
        puts $channel [join $rows "\n"]
        close $channel
    }

    set channel [open [file join $folder summary.md] w]
    puts $channel "Model sweep of commit [commit], `make sweep`, over 2 to 4.5 GHz and -40 to 85 C in 5 C steps."
    puts $channel ""
    puts $channel "| Corner | Worst RMS error, 2.7 to 3.5 GHz (dB) | at (C) | Narrowest range within $limit_db dB (GHz) | at (C) |"
    puts $channel "|---|---|---|---|---|"
    puts $channel [join $summary "\n"]
    puts $channel ""
    if {[llength $misses] == 0} {
        puts $channel "No temperature misses $limit_db dB in 2.7 to 3.5 GHz."
    } else {
        puts $channel "Misses in 2.7 to 3.5 GHz: [join $misses {, }]."
    }
    close $channel

    if {[llength $misses] > 0} {
        error "the RMS attenuation error passes $limit_db dB in the band: [join $misses {, }]"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "sweep: $message"
    exit 1
}
