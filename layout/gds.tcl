# GDS of one cell

# Writes CELL.gds (CELL from the environment) with its whole tree.
if {[catch {
    set name $env(CELL)
    load $name
    gds write $name.gds
    puts "wrote $name.gds"
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
