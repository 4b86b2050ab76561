# Run from the repository root as AVERS_LIB=build/lib/tt_025C_1v80/avers.lib sta -no_init -exit sta/power_one_cell.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here read_liberty.tcl]

read_verilog [file join $here .. tests cases isobufsrc_4_top.v]
link_design top
report_power -instances u0 -digits 6
