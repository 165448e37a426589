# ---------------------------------------------------------------------------
# run_folder.tcl
# Run folder of a bench's figure script
# ---------------------------------------------------------------------------

# The folder given on the command line, else the sign-off run folder
proc run_folder {arguments script} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    puts stderr "$script: give the run folder, or set SIGNOFF_DIR"
    exit 2
}
