# column_core layout

# Runs in batch from the folder that receives the .mag cells (build/layout).

# paint a rectangle given in um
set gen(dry) 0
proc rect {layer x1 y1 x2 y2} {
    global gen
    if {$gen(dry)} return
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a 0.17 um contact cut centred on x y
proc cut {type x y} {
    set h 0.085
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# start an empty cell, removing any copy left by an earlier run
# Magic's search path holds the kit's SRAM macros, so a name such as
# bitcell_array would load the kit's cell; such a name is refused.
proc fresh {name} {
    file delete -force $name.mag
    load $name -force
    if {[llength [cellname list children $name]] > 0} {
        error "$name is a cell on the kit's search path, choose another name"
    }
    box values 0 0 0 0
}

# Magic takes FIXED_BBOX in lambda (10 nm), not in its internal units
proc boundary {width height} {
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
}

proc label_at {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# bitcell
# Column pitch 4.67 um, word pitch 2.0 um. The NMOS strips sit at the column
# edges and the PMOS pair in the middle, on the column's own n-well (VDDV).
# Metal1 runs along the column (BL, GNDV, VDDV, GNDV, BLB) and metal2 carries
# the word line across it.
set cell(w) 4.67
set cell(h) 2.0
set cell(tap) 1.4

# paint a via1 cut (drawn with its 0.055 um enclosure, as Magic wants it)
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# mirror helpers for the right half of a column cell
proc mirror_rect {side layer x1 y1 x2 y2} {
    global cell
    if {$side eq "right"} {
        set t $x1
        set x1 [expr {$cell(w) - $x2}]
        set x2 [expr {$cell(w) - $t}]
    }
    rect $layer $x1 $y1 $x2 $y2
}
proc mirror_cut {side type x y} {
    global cell
    if {$side eq "right"} {set x [expr {$cell(w) - $x}]}
    cut $type $x $y
}
proc mirror_via1 {side x y} {
    global cell
    if {$side eq "right"} {set x [expr {$cell(w) - $x}]}
    via1_at $x $y
}

proc bitcell {} {
    global cell
    fresh bitcell
    set W $cell(w)
    set H $cell(h)

    foreach side {left right} {
        # access and pull-down diffusion
        mirror_rect $side ndiff 0.24 0.14 0.66 0.83
        mirror_rect $side ndiff 0.24 0.83 1.08 1.815
        # inverter gate
        mirror_rect $side poly 0.11 1.40 2.23 1.55

        # bitline contact
        mirror_cut $side ndiffc 0.45 0.285
        mirror_cut $side viali 0.45 0.285
        mirror_rect $side locali 0.28 0.20 0.62 0.37
        # ground contact
        mirror_cut $side ndiffc 0.87 1.69
        mirror_cut $side viali 0.87 1.69
        mirror_rect $side locali 0.70 1.605 1.04 1.775
        # supply contact
        mirror_cut $side pdiffc 1.89 1.69

        # bitline and ground lines
        mirror_rect $side metal1 0.335 0 0.565 $H
        mirror_rect $side metal1 0.755 0 0.985 $H
    }
    rect pdiff 1.68 0.775 2.10 1.815
    rect pdiff [expr {$W - 2.10}] 1.115 [expr {$W - 1.68}] 1.815

    # storage node q: left drains to the right gate
    set xq [expr {$W - 1.355}]
    cut ndiffc 0.45 0.92
    cut pdiffc 1.89 0.92
    cut polycont $xq 0.92
    rect locali 0.285 0.835 [expr {$xq + 0.165}] 1.005
    rect poly [expr {$xq - 0.165}] 0.785 [expr {$xq + 0.165}] 1.055
    rect poly [expr {$xq - 0.075}] 0.785 [expr {$xq + 0.075}] 1.55

    # storage node qb: right drains to the left gate
    cut ndiffc [expr {$W - 0.45}] 1.26
    cut pdiffc [expr {$W - 1.89}] 1.26
    cut polycont 1.355 1.26
    rect locali 1.19 1.175 [expr {$W - 0.285}] 1.345
    rect poly 1.19 1.125 1.52 1.55

    # supply strap between the pull-ups
    rect locali 1.725 1.605 [expr {$W - 1.725}] 1.775
    cut viali [expr {$W / 2}] 1.69
    rect metal1 [expr {$W / 2 - 0.115}] 0 [expr {$W / 2 + 0.115}] $H

    # word line: poly across the cell, strapped on metal2
    rect poly 0 0.425 $W 0.575
    rect poly 1.235 0.365 1.565 0.635
    cut polycont 1.4 0.5
    rect locali 1.235 0.415 1.565 0.585
    cut viali 1.4 0.5
    rect metal1 1.2 0.355 1.6 0.645
    via1_at 1.4 0.5
    rect metal2 0 0.355 $W 0.645

    # column n-well
    rect nwell 1.50 0 [expr {$W - 1.50}] $H

    label_at q locali 0.45 0.92
    label_at qb locali [expr {$W - 0.45}] 1.26
    boundary $W $H
}

# tap row: n-well tap on VDDV, substrate taps on VSS, and metal2 straps
# for VSS and GNDV across the column
proc bitcell_tap {} {
    global cell
    fresh bitcell_tap
    set W $cell(w)
    set H $cell(tap)

    foreach side {left right} {
        mirror_rect $side psubstratepdiff 0.24 0.25 1.0 0.95
        mirror_cut $side psubstratepcontact 0.66 0.35
        mirror_rect $side locali 0.495 0.265 1.385 0.435
        mirror_cut $side viali 1.30 0.35
        mirror_rect $side metal1 1.13 0.19 1.47 0.51
        mirror_via1 $side 1.30 0.35
        mirror_rect $side metal1 0.335 0 0.565 $H
        mirror_rect $side metal1 0.755 0 0.985 $H
        mirror_rect $side metal1 0.71 0.79 1.03 1.11
        mirror_via1 $side 0.87 0.95
    }
    rect nwell 1.50 0 [expr {$W - 1.50}] $H
    rect nsubstratendiff 1.76 0.25 [expr {$W - 1.76}] 0.95
    cut nsubstratencontact [expr {$W / 2}] 0.6
    rect locali [expr {$W / 2 - 0.165}] 0.515 [expr {$W / 2 + 0.165}] 0.685
    cut viali [expr {$W / 2}] 0.6
    rect metal1 [expr {$W / 2 - 0.115}] 0 [expr {$W / 2 + 0.115}] $H
    rect metal2 0 0.2 $W 0.5
    # GNDV stays off the edges, where the next column's strap would short it
    rect metal2 0.6 0.8 [expr {$W - 0.6}] 1.1
    label_at VSS metal2 [expr {$W / 2}] 0.35
    label_at GNDV metal2 [expr {$W / 2}] 0.95
    boundary $W $H
}

# place a cell with its lower-left corner at x y (um)
proc place {name instance x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq ""} {getcell $name} else {getcell $name $flip}
    identify $instance
}

# array: 16 words along the column, tap rows below word 0, between
# words 7 and 8 and above word 15
proc column_array {} {
    global cell
    fresh column_array
    set y 0
    for {set word 0} {$word < 16} {incr word} {
        if {$word % 8 == 0} {
            place bitcell_tap tap[expr {$word / 8}] 0 $y
            set y [expr {$y + $cell(tap)}]
        }
        place bitcell xcell$word 0 $y
        set cell(y$word) $y
        set y [expr {$y + $cell(h)}]
    }
    place bitcell_tap tap2 0 $y
    set cell(arrayh) [expr {$y + $cell(tap)}]

    # label the column nets on metal pieces over the cells' own wires
    set W $cell(w)
    set top $cell(arrayh)
    foreach {net x} [list BL 0.45 GNDV 0.87 VDDV [expr {$W / 2}] BLB [expr {$W - 0.45}]] {
        rect metal1 [expr {$x - 0.115}] [expr {$top - 0.3}] [expr {$x + 0.115}] $top
        label_at $net metal1 $x [expr {$top - 0.15}]
    }
    rect metal2 0 0.2 0.3 0.5
    label_at VSS metal2 0.15 0.35
    for {set word 0} {$word < 16} {incr word} {
        set wy [expr {$cell(y$word) + 0.5}]
        rect metal2 0 [expr {$wy - 0.145}] 0.3 [expr {$wy + 0.145}]
        label_at WL$word metal2 0.15 $wy
    }
}

# Cells drawn from their netlists
# Every generated cell spans the column pitch. Devices stand in rows with their
# gates across the column (W along x, L along y), a tap at the left of each
# row and an n-well per p-row on the devices' body net. Below a row a channel
# of metal2 tracks takes its sources, gates and tap, above it a second channel
# its drains, one track per net. Lanes of metal3 and metal4 along the column
# join a net's tracks in different channels. A device is added by naming it in
# a row of the cell's plan.

set gen(pitch) 4.67
set gen(sd) 0.29
set gen(track) 0.46
set gen(lanes) {0.4 1.03 1.66 2.29 2.92 3.55 4.18}
set gen(lane) 0.165
set gen(first) 1.36
set gen(limit) 4.42
set gen(widest) 2.9
set gen(gap) 0.83

# set the width that the following cells span; lanes keep their 0.63 um pitch
proc use_pitch {width widest} {
    global gen
    set gen(pitch) $width
    set gen(limit) [expr {$width - 0.25}]
    set gen(widest) $widest
    set gen(lanes) {}
    for {set x 0.4} {$x < $width - 0.37} {set x [expr {$x + 0.63}]} {
        lappend gen(lanes) [grid $x]
    }
}

# read the devices of one subcircuit: name model d g s b w l nf
proc read_devices {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^X} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set name [string range [lindex $fields 0] 1 end]
        if {[string match *cap_mim* $line]} {
            regexp {W=([0-9.]+)} $line -> w
            regexp {L=([0-9.]+)} $line -> l
            lappend devices [list $name cap [lindex $fields 1] [lindex $fields 2] {} {} $w $l 1]
            continue
        }
        lassign [lrange $fields 1 5] d g s b model
        regexp { W=([0-9.]+)} $line -> w
        regexp { L=([0-9.]+)} $line -> l
        regexp { nf=([0-9]+)} $line -> nf
        set m 1
        regexp { m=([0-9]+)} $line -> m
        regsub {sky130_fd_pr__} $model {} model
        lappend devices [list $name $model $d $g $s $b $w $l $nf $m]
    }
    return $devices
}

# round to the 5 nm grid
proc grid {x} {expr {round($x * 200) / 200.0}}

# number of pieces a device is folded into, and the width of each
proc pieces {w} {
    global gen
    set count [expr {int(ceil($w / $gen(widest) - 1e-9))}]
    return [list $count [grid [expr {double($w) / $count}]]]
}

# draw one piece with its diffusion's lower-left corner at x0 yb; returns
# its terminals as {x y net direction} and its right and top edges
proc draw_piece {model d g s w l x0 yb} {
    global gen
    set sd $gen(sd)
    set kind [string index $model 0]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set x1 [expr {$x0 + $w}]
    set top [expr {$yb + 2 * $sd + $l}]
    rect $diff $x0 $yb $x1 $top

    # gate across the diffusion, contacted at its left end
    set g0 [expr {$yb + $sd}]
    set g1 [expr {$g0 + $l}]
    set yg [grid [expr {($g0 + $g1) / 2}]]
    set xg [expr {$x0 - 0.32}]
    rect poly [expr {$x0 - 0.2}] $g0 [expr {$x1 + 0.13}] $g1
    if {[string match *lvt $model]} {
        rect [expr {$kind eq "n" ? "nfetlvt" : "pfetlvt"}] $x0 $g0 $x1 $g1
    }
    rect poly [expr {$xg - 0.165}] [expr {$yg - 0.135}] [expr {$xg + 0.165}] [expr {$yg + 0.135}]
    cut polycont $xg $yg
    rect locali [expr {$xg - 0.085}] [expr {$yg - 0.165}] [expr {$xg + 0.085}] [expr {$yg + 0.165}]
    cut viali $xg $yg
    rect metal1 [expr {$xg - 0.115}] [expr {$yg - 0.145}] [expr {$xg + 0.115}] [expr {$yg + 0.145}]
    set terminals [list [list $xg $yg $g down]]

    # source strip below the gate, drain strip above; mcon on every other cut
    set count [expr {max(1, int(floor(($w - 0.12 + 0.17) / 0.34 + 1e-9)))}]
    set span [expr {$count * 0.34 - 0.17}]
    set cx0 [grid [expr {$x0 + ($w - $span) / 2 + 0.085}]]
    foreach {cy net direction} [list [expr {$yb + 0.15}] $s down [expr {$top - 0.15}] $d up] {
        set last $cx0
        for {set k 0} {$k < $count} {incr k} {
            set cx [expr {$cx0 + $k * 0.34}]
            cut $contact $cx $cy
            if {$k % 2 == 0} {
                cut viali $cx $cy
                set last $cx
            }
        }
        rect locali [expr {$cx0 - 0.165}] [expr {$cy - 0.085}] [expr {$cx0 + $span - 0.17 + 0.165}] [expr {$cy + 0.085}]
        rect metal1 [expr {$cx0 - 0.145}] [expr {$cy - 0.115}] [expr {$last + 0.145}] [expr {$cy + 0.115}]
        lappend terminals [list $cx0 $cy $net $direction]
    }
    return [list $terminals [expr {$x1 + 0.13}] $top]
}

# draw a body tap at x0 yb; returns its terminal
proc draw_tap {kind net x0 yb} {
    set h 0.42
    if {$kind eq "n"} {
        rect nsubstratendiff $x0 $yb [expr {$x0 + 0.41}] [expr {$yb + $h}]
        set contact nsubstratencontact
    } else {
        rect psubstratepdiff $x0 $yb [expr {$x0 + 0.41}] [expr {$yb + $h}]
        set contact psubstratepcontact
    }
    set sx [expr {$x0 + 0.205}]
    set cy [grid [expr {$yb + $h / 2}]]
    cut $contact $sx $cy
    cut viali $sx $cy
    rect locali [expr {$sx - 0.085}] [expr {$cy - 0.165}] [expr {$sx + 0.085}] [expr {$cy + 0.165}]
    rect metal1 [expr {$sx - 0.115}] [expr {$cy - 0.145}] [expr {$sx + 0.115}] [expr {$cy + 0.145}]
    return [list $sx $cy $net down]
}

# join a terminal at x ty to its track at y with a metal1 stub and via1
# Two stubs of one net that land closer than a via pitch share the first one's
# via, since the track's metal1 join carries the second.
proc stub {x ty y} {
    global vias
    if {$y < $ty} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$ty + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    set key [format %.3f $y]
    if {[info exists vias($key)]} {
        foreach other $vias($key) {
            if {abs($other - $x) < 0.32} return
        }
    }
    lappend vias($key) $x
    via1_at $x $y
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# lay out one channel of tracks from y; returns its top
proc channel {name index nets y} {
    global gen track
    set count [llength $nets]
    set ty [expr {$y + 0.35}]
    foreach net $nets {
        set track($index,$net) $ty
        set ty [expr {$ty + $gen(track)}]
    }
    return [expr {$y + max(0.6, 0.25 + $count * $gen(track))}]
}

# Does a lane on layer at position over span with landing points clash with
# what is already placed there? A metal4 lane lands on a track through a
# metal3 pad, so it also clashes with a metal3 lane at the same position. A
# top-plate stub that meets its lane on metal4 needs no pad, so a metal3 lane
# can pass under a capacitor net's lane.
proc lane_free {position layer low high lands {past_caps 0}} {
    global placed
    if {![info exists placed($position)]} {return 1}
    foreach other $placed($position) {
        lassign $other olayer olow ohigh olands kind
        if {$past_caps && $kind eq "cap"} continue
        if {$olayer eq $layer} {
            if {$low < $ohigh + 0.7 && $high > $olow - 0.7} {return 0}
            continue
        }
        set m4lands [expr {$layer eq "metal4" ? $lands : $olands}]
        set m3low [expr {$layer eq "metal3" ? $low : $olow}]
        set m3high [expr {$layer eq "metal3" ? $high : $ohigh}]
        foreach y $m4lands {
            if {$y + 0.67 > $m3low && $y - 0.67 < $m3high} {return 0}
        }
    }
    return 1
}

# draw a MIM capacitor with its mimcap's lower-left corner at x y; returns the
# stubs that take its plates to their lanes as {net y layer x}
proc draw_cap {c0 c1 w l x y} {
    set x1 [expr {$x + $w}]
    set y1 [expr {$y + $l}]
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x $y $x1 $y1
    rect metal4 [expr {$x + 0.02}] [expr {$y + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
    rect mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x1 - 0.08}] [expr {$y1 - 0.08}]
    return [list [list $c0 [grid [expr {$y1 - 0.6}]] metal4 $x] [list $c1 [grid [expr {$y + 0.6}]] metal3 $x]]
}

# Draw a cell from its netlist and plan. The plan lists rows from the bottom,
# each a list of device names (a folded device once per piece, a device with
# m once per piece of each copy, NAME*N for N pieces, "/flip" to put its drain
# below). Lanes maps a net to {position layer reach}, where reach is
# up, down or both: the edges of the rows that its lane must reach, so that a
# cell above or below continues it. Options may hold: caps, a list of
# {instance x y} for each MIM capacitor (its mimcap's lower-left corner);
# reserved, lane positions kept free over the whole cell for wires of other
# cells; straps, nets whose tracks run across the whole cell so that they abut
# the next column's; height, the least height of the cell.
proc generate {name netlist plan lanes {options {}}} {
    global gen track placed hop
    set caps [expr {[dict exists $options caps] ? [dict get $options caps] : {}}]
    set reserved [expr {[dict exists $options reserved] ? [dict get $options reserved] : {}}]
    set straps [expr {[dict exists $options straps] ? [dict get $options straps] : {}}]
    set least [expr {[dict exists $options height] ? [dict get $options height] : 0}]
    set inner [expr {[dict exists $options inner] ? [dict get $options inner] : {}}]
    fresh $name
    set channels {}
    array unset track
    array unset placed
    array unset hop
    global vias
    array unset vias
    set ports {}
    set handle [open $netlist]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\*\.subckt (\S+) (.*)$} $line -> cellname rest]} {set ports [regexp -all -inline {\S+} $rest]}
    }
    close $handle
    foreach device [read_devices $netlist] {
        set device_of([lindex $device 0]) $device
        set drawn([lindex $device 0]) 0
    }

    # rows: devices, body and the terminals of each piece, found by a dry run
    set rows {}
    set row_number 0
    foreach row $plan {
        incr row_number
        set entries {}
        set kind ""
        set body ""
        set lmax 0
        set expanded {}
        foreach entry $row {
            if {[regexp {^(.*)\*([0-9]+)$} $entry -> base times]} {
                lappend expanded {*}[lrepeat $times $base]
            } else {
                lappend expanded $entry
            }
        }
        foreach entry $expanded {
            lassign [split $entry /] instance flip
            if {![info exists device_of($instance)]} {error "$name has no device $instance"}
            lassign $device_of($instance) n model d g s b w l nf
            if {$kind eq ""} {set kind [string index $model 0]; set body $b}
            if {[string index $model 0] ne $kind || $b ne $body} {error "row $row_number of $name mixes bodies"}
            if {$flip eq "flip"} {lassign [list $s $d] d s}
            lassign [pieces $w] count piece
            incr drawn($instance)
            lappend entries [list $model $d $g $s $piece $l]
            set lmax [expr {max($lmax, $l)}]
        }

        # a gate rises with the drains when one of them shares its net
        set drains {}
        foreach entry $entries {lappend drains [lindex $entry 1]}
        set gen(dry) 1
        set terminals [list [draw_tap n $body 0.3 0]]
        set x $gen(first)
        foreach entry $entries {
            lassign $entry model d g s piece l
            lassign [draw_piece $model $d $g $s $piece $l $x 0] found right
            if {$right > $gen(limit)} {set gen(dry) 0; error "row $row_number of $name is wider than the pitch"}
            foreach terminal $found {
                lassign $terminal tx ty net direction
                if {$net eq $g && $net in $drains && $direction eq "down" && $ty > 0.2} {set direction up}
                lappend terminals [list $tx $ty $net $direction]
            }
            set x [expr {$right - 0.13 + $gen(gap)}]
        }
        set gen(dry) 0
        lappend rows [list $kind $body $entries $lmax $terminals]
    }

    # One channel below each row takes the drains of the row under it and the
    # sources and gates of the row over it. Tracks reached from below come
    # first, so that stubs from both sides at one x never cross.
    set count [llength $rows]
    for {set k 0} {$k <= $count} {incr k} {
        set ups {}
        set downs {}
        if {$k > 0} {
            foreach terminal [lindex $rows $k-1 4] {
                if {[lindex $terminal 3] eq "up"} {lappend ups $terminal}
            }
        }
        if {$k < $count} {
            foreach terminal [lindex $rows $k 4] {
                if {[lindex $terminal 3] eq "down"} {lappend downs $terminal}
            }
        }
        set up_nets [lsort -unique [lmap t $ups {lindex $t 2}]]
        set down_nets [lsort -unique [lmap t $downs {lindex $t 2}]]
        set shared [lmap net $up_nets {expr {$net in $down_nets ? $net : [continue]}}]
        array unset below
        foreach up $ups {
            foreach down $downs {
                lassign $up ux uy unet
                lassign $down dx dy dnet
                if {$unet ne $dnet && abs($ux - $dx) < 0.4 && $unet in $shared && $dnet in $shared} {
                    lappend below($dnet) $unet
                }
            }
        }
        set ordered {}
        set left $shared
        while {[llength $left]} {
            set ready [lmap net $left {
                set wait 0
                if {[info exists below($net)]} {
                    foreach other $below($net) {if {$other ni $ordered} {set wait 1}}
                }
                expr {$wait ? [continue] : $net}
            }]
            if {![llength $ready]} {error "channel $k of $name cannot order $left"}
            lappend ordered [lindex $ready 0]
            set left [lsearch -all -inline -not -exact $left [lindex $ready 0]]
        }
        set nets {}
        foreach net $up_nets {if {$net ni $shared} {lappend nets $net}}
        set nets [concat $nets $ordered]
        foreach net $down_nets {if {$net ni $shared} {lappend nets $net}}

        # a sensitive net takes the track next to the row that holds most of its stubs
        foreach net $inner {
            if {$net ni $shared} continue
            set from_below [llength [lsearch -all -index 2 $ups $net]]
            set from_above [llength [lsearch -all -index 2 $downs $net]]
            set nets [lsearch -all -inline -not -exact $nets $net]
            set nets [expr {$from_above > $from_below ? [concat $nets [list $net]] : [concat [list $net] $nets]}]
        }
        foreach up $ups {
            foreach down $downs {
                lassign $up ux - unet
                lassign $down dx - dnet
                if {$unet ne $dnet && abs($ux - $dx) < 0.4 && [lsearch -exact $nets $unet] > [lsearch -exact $nets $dnet]} {
                    error "channel $k of $name crosses the stubs of $unet and $dnet"
                }
            }
        }
        lappend channels [list $nets $ups $downs]
    }

    # draw rows and channels from the bottom
    set y 0.2
    set pins {}
    set previous ""
    for {set k 0} {$k <= $count} {incr k} {
        lassign [lindex $channels $k] nets ups downs
        set start [expr {$k > 0 ? $y + 0.1 : $y}]
        set ybase [channel $name $k $nets $start]
        foreach terminal $ups {
            lassign $terminal tx ty net
            stub $tx [expr {$ty + $row_base}] $track($k,$net)
            lappend pins [list $k $net $tx]
        }
        foreach terminal $downs {
            lassign $terminal tx ty net
            stub $tx [expr {$ty + $ybase}] $track($k,$net)
            lappend pins [list $k $net $tx]
        }
        if {$k == $count} {
            set y $ybase
            break
        }

        lassign [lindex $rows $k] kind body entries lmax
        draw_tap [expr {$kind eq "n" ? "p" : "n"}] $body 0.3 $ybase
        set x $gen(first)
        foreach entry $entries {
            lassign $entry model d g s piece l
            lassign [draw_piece $model $d $g $s $piece $l $x $ybase] found right
            set x [expr {$right - 0.13 + $gen(gap)}]
        }
        set y [expr {$ybase + 2 * $gen(sd) + $lmax}]
        set row_base $ybase

        # consecutive p-rows share one well
        if {$kind eq "p"} {
            set well_bottom [expr {$previous eq "p" ? $well_top : $ybase - 0.2}]
            set well_top [expr {$y + 0.2}]
            rect nwell 0 $well_bottom $gen(pitch) $well_top
        }
        set previous $kind
    }
    set rows_top [grid [expr {$y + 0.2}]]
    set least [expr [string map [list rows $rows_top] $least]]
    set top [grid [expr {max($rows_top, $least)}]]

    # capacitors, and the lane positions that each one blocks
    set stubs {}
    foreach cap $caps {
        lassign $cap instance cx cy
        set cy [expr [string map [list rows $rows_top] $cy]]
        if {![info exists device_of($instance)]} {error "$name has no capacitor $instance"}
        lassign $device_of($instance) n model c0 c1 - - w l
        incr drawn($instance)
        foreach stub [draw_cap $c0 $c1 $w $l $cx $cy] {lappend stubs $stub}
        for {set position 0} {$position < [llength $gen(lanes)]} {incr position} {
            set lx [lindex $gen(lanes) $position]
            if {$lx + $gen(lane) > $cx - 1.36 && $lx - $gen(lane) < $cx + $w + 1.36} {
                foreach layer {metal3 metal4} {
                    lappend placed($position) [list $layer [expr {$cy - 0.9}] [expr {$cy + $l + 0.9}] {} cap]
                }
            }
        }
    }
    foreach instance [array names drawn] {
        lassign $device_of($instance) n model d g s b w l nf m
        if {$model eq "cap"} {
            if {$drawn($instance) != 1} {error "capacitor $instance of $name is not placed once"}
            continue
        }
        lassign [pieces $w] count
        set count [expr {$count * $m}]
        if {$drawn($instance) != $count} {error "$instance of $name needs $count pieces in the plan, not $drawn($instance)"}
    }
    foreach entry $reserved {
        lassign $entry position layers low high
        if {$low eq ""} {set low 0}
        if {$high eq ""} {set high top}
        set low [expr [string map [list rows $rows_top top $top] $low]]
        set high [expr [string map [list rows $rows_top top $top] $high]]
        foreach layer $layers {
            set layer [expr {$layer eq "m3" ? "metal3" : "metal4"}]
            lappend placed($position) [list $layer $low $high {}]
        }
    }

    # each net's track span per channel
    foreach pin $pins {
        lassign $pin channel net tx
        lappend xs($channel,$net) $tx
    }
    foreach key [array names xs] {
        lassign [split $key ,] channel net
        lappend channels_of($net) $channel
    }

    # lanes: fixed ones first, then any net in more than one channel or a port
    foreach stub $stubs {
        lassign $stub net sy layer
        lappend channels_of($net) cap
        lappend stub_of($net) $stub
    }
    set order {}
    foreach net [array names channels_of] {
        set ys {}
        foreach channel $channels_of($net) {
            if {$channel ne "cap"} {lappend ys $track($channel,$net)}
        }
        set pads($net) [lsort -real $ys]
        if {[info exists stub_of($net)]} {
            foreach stub $stub_of($net) {lappend ys [lindex $stub 1]}
        }
        set ys [lsort -real $ys]
        set lands($net) $ys
        if {[dict exists $lanes $net]} {
            continue
        }
        if {[llength $ys] > 1 || $net in $ports} {lappend order [list $net [expr {[lindex $ys end] - [lindex $ys 0]}]]}
    }
    foreach net [dict keys $lanes] {
        lassign [dict get $lanes $net] position layer reach
        if {![info exists lands($net)]} {set lands($net) {}}
        if {![info exists pads($net)]} {set pads($net) {}}
        set ys $lands($net)
        set low [expr {[llength $ys] ? [lindex $ys 0] - $gen(lane) : $top}]
        set high [expr {[llength $ys] ? [lindex $ys end] + $gen(lane) : 0}]
        if {$reach in {down both}} {set low 0}
        if {$reach in {up both}} {set high [expr {max($high, $rows_top)}]}
        set high [expr {max($high, $low + 0.75)}]
        set layer [expr {$layer eq "m3" ? "metal3" : "metal4"}]
        if {![lane_free $position $layer $low $high $pads($net)]} {error "fixed lane of $net in $name clashes"}
        lappend placed($position) [list $layer $low $high $pads($net)]
        set lane_of($net) [list $position $layer $low $high]
    }

    # route the fixed lanes' stubs once every fixed lane stands, so that a
    # stub hops over a fixed lane on its way instead of blocking it
    foreach net [dict keys $lanes] {
        lassign $lane_of($net) position layer
        if {[info exists stub_of($net)] && ![stubs_free $stub_of($net) $position $layer]} {
            error "fixed lane of $net in $name cannot reach its capacitor"
        }
    }
    # Capacitor nets first, then the longest, on metal4 when they are long.
    # Only capacitor nets search from the left, where the caps leave room.
    set cap_first {}
    set others {}
    foreach item [lsort -real -decreasing -index 1 $order] {
        set net [lindex $item 0]
        if {[info exists stub_of($net)]} {
            lappend cap_first [list $net [lindex $item 1] [tcl::mathfunc::max {*}[lmap stub $stub_of($net) {lindex $stub 1}]]]
        } else {
            lappend others $item
        }
    }
    # a lower cap's stubs cross the lanes to its right, so higher caps go left
    set cap_first [lsort -real -decreasing -index 2 $cap_first]
    foreach item [concat $cap_first $others] {
        lassign $item net length
        set ys $lands($net)
        set low [expr {[lindex $ys 0] - $gen(lane)}]
        set high [expr {max([lindex $ys end] + $gen(lane), $low + 0.75)}]
        set found 0
        set layers [expr {$length > 8 ? {metal4 metal3} : {metal3 metal4}}]
        if {[info exists stub_of($net)]} {
            set layers [lsort -unique [lmap stub $stub_of($net) {lindex $stub 2}]]
            if {[llength $layers] > 1} {error "$net of $name is on both plates"}
        }
        set positions {}
        for {set position 0} {$position < [llength $gen(lanes)]} {incr position} {lappend positions $position}
        if {![info exists stub_of($net)]} {set positions [lreverse $positions]}
        foreach layer $layers {
            foreach position $positions {
                if {![lane_free $position $layer $low $high $pads($net)]} continue
                if {![info exists stub_of($net)] || [stubs_free $stub_of($net) $position $layer]} {
                    lappend placed($position) [list $layer $low $high $pads($net)]
                    set lane_of($net) [list $position $layer $low $high]
                    set found 1
                    break
                }
            }
            if {$found} break
        }
        if {!$found} {
            foreach key [lsort [array names lane_of]] {puts "  lane $key: $lane_of($key)"}
            puts "  $net lands: $ys"
            foreach key [lsort -integer [array names placed]] {puts "  position $key: [lmap e $placed($key) {lrange $e 0 2}]"}
            error "no lane left for $net in $name"
        }
    }

    # tracks, lanes and the vias between them
    foreach key [array names xs] {
        lassign [split $key ,] channel net
        set ty $track($channel,$net)
        set sorted [lsort -real $xs($key)]

        # join the via pads of stubs that land too close to stand apart
        foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
            if {$right - $left > 0.001 && $right - $left < 0.6} {
                rect metal1 [expr {$left - 0.13}] [expr {$ty - 0.16}] [expr {$right + 0.13}] [expr {$ty + 0.16}]
            }
        }
        set x1 [expr {[lindex $sorted 0] - 0.16}]
        set x2 [expr {[lindex $sorted end] + 0.16}]
        if {[info exists lane_of($net)]} {
            lassign $lane_of($net) position layer
            set lx [lindex $gen(lanes) $position]
            set x1 [expr {min($x1, $lx - 0.2)}]
            set x2 [expr {max($x2, $lx + 0.2)}]
            via2_at $lx $ty
            if {$layer eq "metal4"} {
                rect metal3 [expr {$lx - $gen(lane)}] [expr {$ty - 0.365}] [expr {$lx + $gen(lane)}] [expr {$ty + 0.365}]
                via3_at $lx $ty
            }
        }
        if {$net in $straps} {
            set x1 0
            set x2 $gen(pitch)
        }
        rect metal2 $x1 [expr {$ty - 0.145}] $x2 [expr {$ty + 0.145}]
    }
    foreach stub $stubs {
        lassign $stub net sy layer cx
        set lx [lindex $gen(lanes) [lindex $lane_of($net) 0]]
        if {$hop($net,$sy) eq ""} {
            rect $layer [expr {$lx - $gen(lane)}] [expr {$sy - 0.2}] [expr {$cx + 0.5}] [expr {$sy + 0.2}]
            if {$layer ne [lindex $lane_of($net) 1]} {via3_at $lx $sy}
            continue
        }

        # top plate down to a metal3 pad, then on metal3 to the lane
        set hx [lindex $gen(lanes) $hop($net,$sy)]
        rect metal4 [expr {$hx - $gen(lane)}] [expr {$sy - 0.2}] [expr {$cx + 0.5}] [expr {$sy + 0.2}]
        via3_at $hx $sy
        rect metal3 [expr {$lx - $gen(lane)}] [expr {$sy - 0.2}] [expr {$hx + $gen(lane)}] [expr {$sy + 0.2}]
        via3_at $lx $sy
    }
    foreach net [array names lane_of] {
        lassign $lane_of($net) position layer low high
        set lx [lindex $gen(lanes) $position]
        rect $layer [expr {$lx - $gen(lane)}] $low [expr {$lx + $gen(lane)}] $high
        if {$net in $ports} {
            label_at $net $layer $lx [grid [expr {($low + $high) / 2}]]
        }
        set gen($name,lane,$net) $lane_of($net)
        puts [format "  lane %-8s %2d %s %.2f %.2f" $net {*}$lane_of($net)]
    }
    set gen($name,width) $gen(pitch)
    set gen($name,height) $top
    set gen($name,rows) $rows_top
    foreach key [array names track] {
        lassign [split $key ,] channel net
        if {$net in $straps} {lappend gen($name,strap,$net) $track($key)}
    }
    boundary $gen(pitch) $top
}

# Can the stubs of a net reach their capacitors from a lane at position on
# layer? Each crosses the positions between the lane and its capacitor, and
# those crossings are kept for it.
proc stubs_free {stubs position layer} {
    global gen placed hop
    set lx [lindex $gen(lanes) $position]
    set crossings {}
    set hops {}
    foreach stub $stubs {
        lassign $stub net sy stub_layer cx
        if {$lx > $cx - 1.53} {return 0}
        set route [stub_route $position $layer $stub_layer $sy $cx]
        if {$route eq "none"} {return 0}
        lassign $route via entries
        lappend crossings {*}$entries
        lappend hops $net,$sy $via
    }
    foreach crossing $crossings {
        lassign $crossing other entry
        lappend placed($other) $entry
    }
    array set hop $hops
    return 1
}

# The way of one stub from the lane at position to its capacitor at cx, as
# {hop crossings}, or none. A stub runs straight on its plate's layer where
# it can, and a bottom-plate stub lands on a metal4 lane through a via3.
# Otherwise a top-plate stub drops to a metal3 pad at a lane position at
# least 1.53 um from the mimcap and runs on metal3 from there to its lane,
# under the metal4 lanes between.
proc stub_route {position layer stub_layer sy cx} {
    global gen
    set low [expr {$sy - 0.2}]
    set high [expr {$sy + 0.2}]
    set count [llength $gen(lanes)]
    if {$stub_layer eq "metal4" && $layer eq "metal3"} {return none}

    # try the straight stub
    set crossings {}
    set free 1
    set first [expr {$stub_layer eq $layer ? $position + 1 : $position}]
    for {set other $first} {$other < $count && [lindex $gen(lanes) $other] <= $cx} {incr other} {
        if {![lane_free $other $stub_layer $low $high {} 1]} {set free 0; break}
        lappend crossings [list $other [list $stub_layer $low $high {}]]
    }
    if {$free} {return [list "" $crossings]}
    if {$stub_layer ne "metal4"} {return none}

    # try each hop position from the lane outwards
    for {set via [expr {$position + 1}]} {$via < $count && [lindex $gen(lanes) $via] <= $cx - 1.53} {incr via} {
        if {![lane_free $via metal4 $low $high [list $sy]]} continue
        set crossings [list [list $via [list metal4 $low $high [list $sy]]]]
        set free 1
        for {set other $position} {$other < $via} {incr other} {
            if {![lane_free $other metal3 $low $high {} 1]} {set free 0; break}
            lappend crossings [list $other [list metal3 $low $high {}]]
        }
        for {set other [expr {$via + 1}]} {$free && $other < $count && [lindex $gen(lanes) $other] <= $cx} {incr other} {
            if {![lane_free $other metal4 $low $high {} 1]} {set free 0; break}
            lappend crossings [list $other [list metal4 $low $high {}]]
        }
        if {$free} {return [list $via $crossings]}
    }
    return none
}

# flag latch plan, rows from the bottom
set plan(flag_latch) {
    {MIMN MD1N MD2N}
    {MIMP MD1P MD2P}
    {MD3P MRP1 MRP2}
    {MD3N MRN1 MRN2/flip}
    {MHP1 MHP2/flip MOPN}
    {MSP1 MSP2/flip}
    {MUP1 MUP2 MOPP}
    {MUP3 MUP4}
    {MFP1 MFP2}
    {MFN1 MFN2/flip}
    {MSN1 MSN2/flip}
    {MHN1 MHN2/flip MONN}
    {MUN1 MUN2}
    {MUN3 MUN4 MONP}
}

# Sensing cells
# The sensing cells span the column's three bitcell pitches. The array keeps
# the left pitch above them and the caps of sense_vdd's replica and coupling
# stand beside it, so those caps are drawn in sense_vdd at the heights of the
# array (from rows + 2.3). sense_gnd sits below sense_vdd, with its coupling
# caps in a band of 32 um above its own rows and its replica cap above
# sense_vdd's. Its lanes pass sense_vdd at positions 0 (VSS) and 2 (rep),
# which sense_vdd keeps free, as it keeps position 1 for GNDV up to the array.
# GNDV lies left of rep, so only GNDV's own stub crosses a rail lane, with a
# metal3 hop. Unit rows end in a dummy at each side (XDU, listed in
# layout/CELL.dummies).

set column(width) 14.01
set column(junction) 2.3
set column(array) 36.2

set plan(sense_vdd) {
    {MKS MKR MN3 MF2 MMK MI1N MI2N MDR MDS}
    {MP2B/flip MCL MF1/flip MP1B/flip MI1P/flip MI2P/flip}
    {MP1A/flip MP2A/flip MP2A/flip MP1A/flip}
    {MIWP MB MPB MS MR}
    {MCM MLK MQR MQS}
    {MN1 MN2 MCN}
    {MWR0 MWR1 MWR2 MWR3 MWG MIWN}
    {DU1L US[0] UR[0] US[1] UR[1] UR[2] US[2] UR[3] US[3] DU1R}
    {DU2L US[4] UR[4] US[5] UT2 UT3[0] UT3[1] UT1[0] UT1[1] DU2R}
    {DU3L UT0[0] UT0[1] UT0[2] UT0[3] UG[0] UG[1] DU3R}
    {MCA MCA/flip MCA}
    {MCA/flip MCA MCA/flip}
    {MCA MCA}
    {MCB/flip MCB MCB/flip}
    {MCB MCB/flip MCB}
    {MCB/flip MCB MCB/flip}
    {MCB MCB}
}
set lanes(sense_vdd) {
    VDDV {6 m4 up} FIRE {3 m4 down} MASK {1 m3 down}
}
set options(sense_vdd) {
    caps {
        {CSS 6.27 rows+1.25}
        {CR 6.77 rows+9.75}
        {CSR 6.27 rows+17.75}
        {CG 6.27 rows+26.25}
    }
    reserved {{0 {m3 m4}} {1 m4 0 rows+2.3} {2 m4}}
    straps {VDD VSS VBN CAL}
    inner {det}
    height rows+38.5
}

# The rail and leakage devices sit in the bottom rows, so that GNDV and rep
# land on their lanes only there and ss and sr pass under those lanes on
# metal3 to CS and CF. In the band, each cap's bottom-plate lane ends beside
# a lower cap, so the narrower CG stands lowest with three lanes beside it.
set plan(sense_gnd) {
    {MB MB MBR MBR MLN}
    {MS MR MGL}
    {MLN*7}
    {MLN*7}
    {MLN MLA*9}
    {MLA*7}
    {MLP*10}
    {MLP*6}
    {MIN0 MIN1 MIN2 MIN3 MCN}
    {MQR MQS MCP}
    {MWS0 MWR0 MIP0 MWS1 MWR1 MIP1 MWS2 MWR2 MIP2 MGS}
    {MWS3 MWR3 MIP3}
    {DU1L MUR[0] MUS[0] MUR[1] MUR[2] MUR[3] MUR[4] MUS[1] MUR[5] DU1R}
    {DU2L MU3[0] MU3[1] MU3[2] MU3[3] MU3[4] MU3[5] MU3[6] MU3[7] DU2R}
    {DU3L MU2[0] MU2[1] MU2[2] MU2[3] MU1[0] MU1[1] MUG[0] MUG[1] DU3R}
    {DU4L MU0 MGB DU4R}
    {MDR MDR MDR}
    {MDS MDS MDS}
    {MK M1L M2P}
    {MC2/flip MCL MMK/flip M1N/flip M2N/flip MC1/flip MM1 MM2}
}
set lanes(sense_gnd) {
    VSS {0 m4 up} GNDV {1 m4 up} rep {2 m4 up} MASK {4 m3 both} FIRE {8 m4 down}
}
# Metal3 at position 0 would lie within 1.34 um (capm.11) of the next
# column's caps, so it is kept off beside the band, and CR stands that far
# from the next column's VSS stub.
set options(sense_gnd) {
    caps {
        {CG 5.27 rows+1.5}
        {CF 4.27 rows+11.0}
        {CS 4.27 rows+21.5}
        {CR 9.37 rows+32.0+VDDROWS+34.75}
    }
    reserved {{0 m3 rows rows+32.0} {5 {m3 m4} 0 rows}}
    straps {VDD VSS VBP RBYP CAL}
    inner {det}
    height rows+32.0+VDDROWS+38.5
}

# lanes that carry a net on to the cell above
set lanes(flag_latch) {
    VDD {0 m4 up} VSS {6 m4 up} MASK {2 m4 up} FIREN {3 m4 up} FIREP {4 m4 up}
}


# Top cell
# flag_latch stands at the bottom, then a gap where metal3 jogs bring the
# sensing cells' FIRE and MASK lanes onto the latch's, then sense_gnd, whose
# outline holds sense_vdd and the array. FIREP and MASK leave sense_vdd at
# its bottom edge and cross sense_gnd's cap band on metal2, left of the caps,
# to positions 5 and 4 through sense_gnd's rows. GNDV continues on metal4 at
# position 1 up to the array's top tap row, because sense_vdd's vg lane holds
# metal3 at that position beside the lower tap rows.

set column(gap) 4.0

proc lane_x {position} {
    global gen
    return [lindex $gen(lanes) $position]
}

# metal3 and metal4 lane piece at x from y1 to y2
proc lane_piece {layer x y1 y2} {
    rect $layer [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
}

# via3 with its pads on both metals
proc via3_pad {x y} {
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
    via3_at $x $y
}

# via2 with its pads on metal2 and metal3
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.37}] [expr {$x + 0.165}] [expr {$y + 0.37}]
    via2_at $x $y
}

# metal3 jog at y from x1 to x2
proc jog {x1 x2 y} {
    rect metal3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.2}]
}

# metal2 wire of 0.3 um
proc wire2 {x1 y1 x2 y2} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# label a port on a small piece of metal over a lane of a placed cell
proc lane_label {text cell net x0 y0} {
    global gen
    lassign $gen($cell,lane,$net) position layer low high
    set x [expr {$x0 + [lane_x $position]}]
    set y [grid [expr {$y0 + ($low + $high) / 2}]]
    rect $layer [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
    label_at $text $layer $x $y
}

proc column_core {} {
    global gen cell column
    fresh column_core
    set W $column(width)

    # cells
    set flag_top $gen(flag_latch,height)
    set gnd_y [grid [expr {$flag_top + $column(gap)}]]
    set vdd_y [grid [expr {$gnd_y + $gen(sense_gnd,rows) + 32.0}]]
    set array_y [grid [expr {$vdd_y + $gen(sense_vdd,rows) + $column(junction)}]]
    place flag_latch xfl 0 0
    place sense_gnd xsg 0 $gnd_y
    place sense_vdd xsv 0 $vdd_y
    place column_array xarray 0 $array_y
    set top [expr {$gnd_y + $gen(sense_gnd,height)}]
    if {abs($top - ($array_y + $cell(arrayh))) > 0.001} {error "array top [expr {$array_y + $cell(arrayh)}] is not the column top $top"}

    # FIRE and MASK jogs in the gap
    set y0 [expr {$flag_top + 1.0}]
    set y1 [expr {$flag_top + 2.0}]
    set y2 [expr {$flag_top + 3.0}]
    foreach {net level sensing} [list FIREN $y0 FIRE FIREP $y1 FIREP MASK $y2 MASK] {
        set from [lane_x [lindex $gen(flag_latch,lane,$net) 0]]
        if {$net eq "FIREN"} {
            set to [lane_x [lindex $gen(sense_gnd,lane,FIRE) 0]]
            set layer metal4
        } elseif {$net eq "FIREP"} {
            set to [lane_x 5]
            set layer metal4
        } else {
            set to [lane_x [lindex $gen(sense_gnd,lane,MASK) 0]]
            set layer metal3
        }
        lane_piece metal4 $from [expr {$flag_top - 0.2}] [expr {$level + 0.2}]
        via3_pad $from $level
        jog $from $to $level
        lane_piece $layer $to [expr {$level - 0.2}] [expr {$gnd_y + 0.2}]
        if {$layer eq "metal4"} {via3_pad $to $level}
    }

    # FIREP through sense_gnd's rows at position 5
    set band_low [expr {$gnd_y + $gen(sense_gnd,rows) + 0.6}]
    set band_high [expr {$vdd_y - 0.7}]
    lane_piece metal4 [lane_x 5] $gnd_y [expr {$band_low + 0.2}]

    # FIREP across the band on metal2
    set x_vdd [lane_x [lindex $gen(sense_vdd,lane,FIRE) 0]]
    lane_piece metal4 $x_vdd [expr {$band_high - 0.2}] [expr {$vdd_y + 0.2}]
    via3_pad $x_vdd $band_high
    via2_pad $x_vdd $band_high
    wire2 $x_vdd $band_high [lane_x 5] $band_high
    wire2 [lane_x 5] $band_low [lane_x 5] $band_high
    via2_pad [lane_x 5] $band_low
    via3_pad [lane_x 5] $band_low

    # MASK across the band on metal2
    set x_vdd [lane_x [lindex $gen(sense_vdd,lane,MASK) 0]]
    set x_gnd [lane_x [lindex $gen(sense_gnd,lane,MASK) 0]]
    lane_piece metal3 $x_vdd [expr {$band_high - 0.2}] [expr {$vdd_y + 0.2}]
    via2_pad $x_vdd $band_high
    wire2 $x_vdd $band_low $x_vdd $band_high
    wire2 $x_vdd $band_low $x_gnd $band_low
    lane_piece metal3 $x_gnd [expr {$gnd_y + $gen(sense_gnd,rows) - 0.2}] [expr {$band_low + 0.2}]
    via2_pad $x_gnd $band_low

    # GNDV from lane 1 up to the GNDV strap of the array's top tap row
    lassign $gen(sense_gnd,lane,GNDV) position - - high
    set x [lane_x $position]
    set strap [expr {$array_y + $cell(arrayh) - $cell(tap) + 0.95}]
    lane_piece metal4 $x [expr {$gnd_y + $high - 0.2}] [expr {$strap + 0.2}]
    via3_pad $x $strap
    jog $x [expr {$x + 0.47}] $strap
    via2_pad [expr {$x + 0.47}] $strap

    # VDDV from lane 6 to the array's VDDV metal1, between the straps of WL3 and WL4
    lassign $gen(sense_vdd,lane,VDDV) position - - high
    set x [lane_x $position]
    set y [expr {$array_y + $cell(y3) + 1.5}]
    set xv [expr {$cell(w) / 2}]
    lane_piece metal4 $x [expr {$vdd_y + $high - 0.2}] [expr {$y + 0.2}]
    via3_pad $x $y
    jog $xv $x $y
    via2_pad $xv $y
    via1_at $xv $y
    rect metal1 [expr {$xv - 0.16}] [expr {$y - 0.16}] [expr {$xv + 0.16}] [expr {$y + 0.16}]

    # ports of the array
    set atop [expr {$array_y + $cell(arrayh)}]
    foreach {net x} [list BL 0.45 BLB [expr {$cell(w) - 0.45}] VDDV [expr {$cell(w) / 2}] GNDV 0.87] {
        rect metal1 [expr {$x - 0.115}] [expr {$atop - 0.3}] [expr {$x + 0.115}] $atop
        label_at $net metal1 $x [expr {$atop - 0.15}]
    }
    for {set word 0} {$word < 16} {incr word} {
        set wy [expr {$array_y + $cell(y$word) + 0.5}]
        rect metal2 0 [expr {$wy - 0.145}] 0.3 [expr {$wy + 0.145}]
        label_at WL$word metal2 0.15 $wy
    }

    # storage nodes, so that benches can set and strike them
    for {set word 0} {$word < 16} {incr word} {
        set cy [expr {$array_y + $cell(y$word)}]
        rect locali 1.15 [expr {$cy + 0.85}] 1.35 [expr {$cy + 0.99}]
        label_at xcell${word}_q locali 1.25 [expr {$cy + 0.92}]
        set x [expr {$cell(w) - 1.25}]
        rect locali [expr {$x - 0.1}] [expr {$cy + 1.19}] [expr {$x + 0.1}] [expr {$cy + 1.33}]
        label_at xcell${word}_qb locali $x [expr {$cy + 1.26}]
    }

    # ports of the sensing cells and the latch
    foreach {text net} {VDD VDD VSS VSS VBN VBN WEC WEC CAL CAL TP0 T0 TP1 T1 TP2 T2 TP3 T3 FIREP FIRE} {
        lane_label $text sense_vdd $net 0 $vdd_y
    }
    foreach {text net} {VDD VDD VSS VSS VBP VBP RBYP RBYP CAL CAL TN0 T0 TN1 T1 TN2 T2 TN3 T3 MASK MASK FIREN FIRE} {
        lane_label $text sense_gnd $net 0 $gnd_y
    }
    foreach net {VDD VSS CLR FP FN FLAG} {
        lane_label $net flag_latch $net 0 0
    }
    boundary $W $top
    set gen(column_core,height) $top
}

set netlists ../netlist

if {[catch {
    foreach name {bitcell bitcell_tap column_array} {
        puts "drawing $name"
        $name
        save $name
    }
    foreach name {flag_latch} {
        puts "drawing $name"
        generate $name $netlists/$name.spice $plan($name) $lanes($name)
        save $name
        puts "  $name: [format %.2f $gen($name,width)] by [format %.2f $gen($name,height)] um"
    }
    use_pitch $column(width) 3.5
    foreach name {sense_vdd sense_gnd} {
        puts "drawing $name"
        if {$name eq "sense_gnd"} {
            set options($name) [string map [list VDDROWS $gen(sense_vdd,rows)] $options($name)]
        }
        generate $name ../lvs/$name.spice $plan($name) $lanes($name) $options($name)
        save $name
        puts "  $name: [format %.2f $gen($name,width)] by [format %.2f $gen($name,height)] um, rows [format %.2f $gen($name,rows)] um"
    }
    puts "drawing column_core"
    column_core
    save column_core
    puts "  column_core: [format %.2f $column(width)] by [format %.2f $gen(column_core,height)] um"
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
