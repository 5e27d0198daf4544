# Abutment check of one cell

# Places CELL (from the environment) four times in a row, mirrored, plain,
# plain and mirrored, so that every side meets a copy of itself in both
# mirrorings, and prints the full DRC count as "abut CELL: N".
if {[catch {
    source [file join [file dirname [info script]] full_drc.tcl]
    set name $env(CELL)
    load $name
    set width [expr {[lindex [property FIXED_BBOX] 2] / 100.0}]

    # place the copies
    load abut_$name -force
    box values 0 0 0 0
    foreach {index flip} {-1 h 0 "" 1 "" 2 h} {
        set x [expr {$index * $width}]
        box values ${x}um 0 ${x}um 0
        if {$flip eq ""} {getcell $name} else {getcell $name $flip}
    }

    # check the row
    set count [full_drc_count]
    puts "abut $name: $count"
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
