# Run from the repository root as AVERS_LIB=libs/tt_025C_1v80/avers.lib sta -no_init -exit sta/internal_power_one_cell.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here read_liberty.tcl]

read_verilog [file join $here .. tests cases isobufsrc_4_top.v]
link_design top

# A toggles once every 100 ns at a kit grid slew and load
create_clock -name clk -period 10
set_input_transition 0.0531329 [get_ports A]
set_load 0.0112811 [get_ports X]
set_power_activity -input_ports A -activity 0.1 -duty 0.5

# SLEEP held low, so each A edge moves X
set_power_activity -input_ports SLEEP -activity 0 -duty 0
report_power -instances u0 -digits 6

# SLEEP held high, so no A edge moves X
set_power_activity -input_ports SLEEP -activity 0 -duty 1
report_power -instances u0 -digits 6
