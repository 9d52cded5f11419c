# xschem set-up for ATRIS

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
set top_is_subckt 1
