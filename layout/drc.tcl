# Full DRC count of one cell

# The cell comes from CELL in the environment; Magic runs in the folder that
# holds the .mag files. The count is printed as "drc CELL: N".
if {[catch {
    set name $env(CELL)
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count eq ""} {set count 0}
    foreach {rule boxes} [drc listall why] {
        puts "rule $rule ([llength $boxes])"
        foreach b [lrange $boxes 0 2] {puts "    $b"}
    }
    puts "drc $name: $count"
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
