# ---------------------------------------------------------------------------
# sta.tcl
# Final timing and antennas of the converter, one corner
# ---------------------------------------------------------------------------

# Inputs from flow/run.tcl
foreach name {corner odb lib rcx sdc spef report} {
    set $name $::env(CRUSTEP_STA_[string toupper $name])
}
file delete -force $report

# Design at one corner
read_db $odb
read_liberty $lib
read_sdc $sdc
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx
write_spef $spef
read_spef $spef

# A driver without parasitics is allowed only on a net with no load, such
# as the output of the dummy clock loads that the tree builder adds.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers\.} \
          $annotation -> unannotated drivers partial]} {
    error "sta.tcl: unreadable parasitic annotation report:\n$annotation"
}
if {$partial != 0} {
    error "sta.tcl: $partial partially annotated drivers:\n$annotation"
}
foreach driver [string trim $drivers] {
    set net [get_nets -quiet -of_objects [get_pins $driver]]
    if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] \
            + [llength [get_ports -quiet -of_objects $net]] > 0} {
        error "sta.tcl: driver $driver has loads but no parasitics"
    }
}

# Every endpoint constrained
sta::redirect_string_begin
check_setup -verbose
set warnings [string trim [sta::redirect_string_end]]
if {$warnings ne ""} {
    error "sta.tcl: check_setup at $corner:\n$warnings"
}

# Figures, in the library's unit of ns
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} {
        error "sta.tcl: no constrained path at $corner"
    }
}
set antennas [check_antennas]

set handle [open $report w]
puts $handle "corner = $corner"
puts $handle [format "setup_slack_ns = %.4f" $setup]
puts $handle [format "hold_slack_ns = %.4f" $hold]
puts $handle "antenna_violations = $antennas"
close $handle
