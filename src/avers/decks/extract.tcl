# Fields are filled by Python's string.Template, so a Tcl variable is written $$name
if {[catch {
    crashbackups stop
    drc off

    # TECHNOLOGY IN USE
    puts "avers-extract tech [tech filename]"

    # KEEP OUTPUT OUT OF THE KIT
    # Magic writes the .ext next to the .mag it loaded unless an extract path is set.
    # ext2spice reads the .ext from the current folder only, so the script moves there too.
    cd {${work}}
    extract path {${work}}

    # LOAD
    load {${layout}}
    select top cell
    expand

    # EXTRACT, C ONLY
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    if {![file exists {${work}/${cell}.ext}]} {
        error "extraction wrote no ${cell}.ext in ${work}"
    }

    # NETLIST
    # Set cthresh after lvs, because lvs drops every capacitor.
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o {${output}}
    if {![file exists {${output}}]} {
        error "ext2spice wrote no ${output}"
    }
} problem]} {
    puts "avers-extract failed: $$problem"
    exit 1
}

puts "avers-extract done"
quit -noprompt
