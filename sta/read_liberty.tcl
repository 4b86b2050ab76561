# Run from the repository root as AVERS_LIB=build/lib/tt_025C_1v80/avers.lib sta -no_init -exit sta/read_liberty.tcl
if {![info exists ::env(AVERS_LIB)] || $::env(AVERS_LIB) eq ""} {
  puts stderr "Error: AVERS_LIB is not set. Set it to the path of the Liberty file to read."
  exit 1
}
read_liberty $::env(AVERS_LIB)
