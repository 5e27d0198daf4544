# column_core layout

# Runs in batch from the folder that receives the .mag cells (build/layout).

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a contact cut with its enclosures, centred on x y
proc cut {type x y} {
    set h 0.085
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# start an empty cell, removing any copy left by an earlier run
proc fresh {name} {
    file delete -force $name.mag
    load $name -force
    box values 0 0 0 0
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
    property FIXED_BBOX "0 0 [expr {round($W*200)}] [expr {round($H*200)}]"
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
    rect metal2 0 0.8 $W 1.1
    label_at VSS metal2 [expr {$W / 2}] 0.35
    label_at GNDV metal2 [expr {$W / 2}] 0.95
    property FIXED_BBOX "0 0 [expr {round($W*200)}] [expr {round($H*200)}]"
}

# place a cell with its lower-left corner at x y (um)
proc place {name instance x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq ""} {getcell $name} else {getcell $name $flip}
    identify $instance
}

# array: 16 words along the column, tap rows below word 0, between
# words 7 and 8 and above word 15
proc array {} {
    global cell
    fresh array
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
}

if {[catch {
    foreach name {bitcell bitcell_tap array} {
        puts "drawing $name"
        $name
        save $name
    }
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
