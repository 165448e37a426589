# kit set-up, then this folder for the leaf cells
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist each leaf as a .subckt with its pins in drawing order
set top_is_subckt 1
