# Full DRC count of one cell

# The cell comes from CELL in the environment; Magic runs in the folder that
# holds the .mag files. The count is printed as "drc CELL: N".
if {[catch {
    source [file join [file dirname [info script]] full_drc.tcl]
    set name $env(CELL)
    load $name
    set count [full_drc_count]
    puts "drc $name: $count"
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
