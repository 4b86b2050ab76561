# Run from the repository root as AVERS_LIB=build/leak/tt_025C_1v80/avers_leak.lib sta -no_init -exit sta/power_duty.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here read_liberty.tcl]

read_verilog [file join $here .. tests cases isobufsrc_4_top.v]
link_design top

# Static probabilities of 1, as given to avers leak --prob A=0.9,SLEEP=0.1
set_power_activity -input_ports A -density 0 -duty 0.9
set_power_activity -input_ports SLEEP -density 0 -duty 0.1
report_power -instances u0 -digits 6
