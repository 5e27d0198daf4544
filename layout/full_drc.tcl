# Full DRC count of the loaded top cell

# Check the whole top cell in Magic's full rules, list each rule with its first
# boxes, and return the count of errors.
proc full_drc_count {} {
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
    return $count
}
