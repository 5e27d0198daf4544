# column_core layout

# Runs in batch from the folder that receives the .mag cells (build/layout).

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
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
# Devices stand in rows, gates down and source/drain strips up. Under each row
# a channel of metal2 tracks takes the gates and above it a second channel the
# strips, one track per net, reached by metal1 stubs. A net used in more than
# one channel, and every port, also gets a metal3 column at the right of the
# rows, joined to its tracks through via2. A device is added by naming it in
# a row of the cell's plan.

set gen(sd) 0.29
set gen(track) 0.45
set gen(column) 0.8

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
        regsub {sky130_fd_pr__} $model {} model
        lappend devices [list $name $model $d $g $s $b $w $l $nf]
    }
    return $devices
}

# round to the 5 nm grid
proc grid {x} {expr {round($x * 200) / 200.0}}

# draw one transistor with its diffusion's lower-left corner at x0 y0;
# fingers of at most maxw each. Returns {gate_x strips} where strips is a
# list of {x net} for the source/drain strips, bottom contact y given too.
proc draw_mos {model d g s w l nf x0 y0} {
    global gen
    set sd $gen(sd)
    # fold wide devices into fingers of at most 2 um
    set fingers [expr {max($nf, int(ceil($w / 2.0 - 1e-9)))}]
    set wf [grid [expr {double($w) / $fingers}]]
    set kind [string index $model 0]
    set lvt [string match *lvt $model]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set length [expr {$fingers * $l + ($fingers + 1) * $sd}]
    rect $diff $x0 $y0 [expr {$x0 + $length}] [expr {$y0 + $wf}]

    # gates and the bar that joins them under the diffusion
    set first [expr {$x0 + $sd}]
    set last [expr {$x0 + $sd + ($fingers - 1) * ($l + $sd) + $l}]
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [expr {$x0 + $sd + $i * ($l + $sd)}]
        rect poly $gx [expr {$y0 - 0.465}] [expr {$gx + $l}] [expr {$y0 + $wf + 0.13}]
        if {$lvt} {
            rect [expr {$kind eq "n" ? "nfetlvt" : "pfetlvt"}] $gx $y0 [expr {$gx + $l}] [expr {$y0 + $wf}]
        }
    }
    set gate_x [grid [expr {($first + $last) / 2}]]
    set bar_left [expr {min($first, $gate_x - 0.165)}]
    set bar_right [expr {max($last, $gate_x + 0.165)}]
    rect poly $bar_left [expr {$y0 - 0.465}] $bar_right [expr {$y0 - 0.195}]
    cut polycont $gate_x [expr {$y0 - 0.33}]
    rect locali [expr {$gate_x - 0.165}] [expr {$y0 - 0.415}] [expr {$gate_x + 0.165}] [expr {$y0 - 0.245}]
    cut viali $gate_x [expr {$y0 - 0.33}]

    # source and drain strips, alternating
    set count [expr {max(1, int(floor(($wf - 0.12 + 0.17) / 0.34 + 1e-9)))}]
    set span [expr {$count * 0.34 - 0.17}]
    set cy0 [grid [expr {$y0 + ($wf - $span) / 2 + 0.085}]]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set sx [grid [expr {$x0 + $j * ($l + $sd) + $sd / 2}]]
        for {set k 0} {$k < $count} {incr k} {
            cut $contact $sx [expr {$cy0 + $k * 0.34}]
        }
        # one mcon, on the top contact, because mcon needs 0.19 spacing
        set top [expr {$cy0 + ($count - 1) * 0.34}]
        cut viali $sx $top
        rect locali [expr {$sx - 0.085}] [expr {$cy0 - 0.165}] [expr {$sx + 0.085}] [expr {$top + 0.165}]
        lappend strips [list $sx [expr {$j % 2 ? $d : $s}] [expr {$top - 0.145}]]
    }
    return [list $gate_x $g $strips [expr {$x0 + $length}] [expr {$y0 + $wf}]]
}

# draw a tap at x0 y0 of height h; returns its strip
proc draw_tap {kind net x0 y0 h} {
    set h [expr {max($h, 0.42)}]
    if {$kind eq "n"} {
        rect nsubstratendiff $x0 $y0 [expr {$x0 + 0.41}] [expr {$y0 + $h}]
        set contact nsubstratencontact
    } else {
        rect psubstratepdiff $x0 $y0 [expr {$x0 + 0.41}] [expr {$y0 + $h}]
        set contact psubstratepcontact
    }
    set sx [expr {$x0 + 0.205}]
    set cy [grid [expr {$y0 + $h / 2}]]
    cut $contact $sx $cy
    cut viali $sx $cy
    rect locali [expr {$sx - 0.085}] [expr {$cy - 0.165}] [expr {$sx + 0.085}] [expr {$cy + 0.165}]
    return [list $sx $net [expr {$cy - 0.145}]]
}

# draw a cell from its netlist and plan; plan is a list of rows from the
# bottom, each a list of device names, ports the subcircuit's port order
proc generate {name netlist plan} {
    global gen
    fresh $name
    set ports {}
    set handle [open $netlist]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\*\.subckt (\S+) (.*)$} $line -> cellname rest]} {set ports [regexp -all -inline {\S+} $rest]}
    }
    close $handle
    foreach device [read_devices $netlist] {set device_of([lindex $device 0]) $device}

    set right 0
    set rows {}
    foreach row $plan {
        set kind [string index [lindex $device_of([lindex $row 0]) 1] 0]
        set height 0.42
        foreach instance $row {
            set height [expr {max($height, double([lindex $device_of($instance) 6]) / max([lindex $device_of($instance) 8], int(ceil([lindex $device_of($instance) 6] / 2.0 - 1e-9))))}]
        }
        lappend rows [list $kind $row $height]
    }

    # draw each row between its gate channel and its strip channel
    set y 0.3
    set index 0
    set terminals {}
    foreach entry $rows {
        lassign $entry kind row height
        set gate_terms {}
        set x 0.3
        set body [expr {$kind eq "n" ? "VSS" : "VDD"}]
        foreach instance $row {
            lassign $device_of($instance) n model d g s b w l nf
            set body $b
            lappend gate_terms $g
        }
        set gate_nets [lsort -unique $gate_terms]
        set gate_height [expr {[llength $gate_nets] * $gen(track) + 0.9}]
        set ybase [expr {$y + $gate_height}]

        # the row's devices, a tap at its left end
        set strips {}
        set gates {}
        lappend strips [draw_tap [expr {$kind eq "n" ? "p" : "n"}] $body $x $ybase $height]
        set x [expr {$x + 0.41 + 0.3}]
        foreach instance $row {
            lassign $device_of($instance) n model d g s b w l nf
            lassign [draw_mos $model $d $g $s $w $l $nf $x $ybase] gx gnet dstrips xend yend
            lappend gates [list $gx $gnet [expr {$ybase - 0.33}]]
            set strips [concat $strips $dstrips]
            set x [expr {$xend + 0.3}]
        }
        set right [expr {max($right, $x)}]
        if {$kind eq "p"} {
            set margin [expr {max(0.18, (0.84 - $height) / 2)}]
            rect nwell 0 [expr {$ybase - $margin}] [expr {$x - 0.12}] [expr {$ybase + $height + $margin}]
        }

        # gate channel tracks
        set track_y [expr {$y + 0.45}]
        foreach net $gate_nets {
            set track($index,$net) $track_y
            set track_y [expr {$track_y + $gen(track)}]
        }
        foreach gate $gates {
            lassign $gate gx gnet gy
            set ty $track($index,$gnet)
            rect metal1 [expr {$gx - 0.115}] [expr {$ty - 0.16}] [expr {$gx + 0.115}] [expr {$gy + 0.145}]
            lappend pins($index,$gnet) $gx
        }
        incr index

        # strip channel above the row
        set strip_nets {}
        foreach strip $strips {lappend strip_nets [lindex $strip 1]}
        set strip_nets [lsort -unique $strip_nets]
        set y [expr {$ybase + $height + 0.45}]
        set track_y [expr {$y + 0.3}]
        foreach net $strip_nets {
            set track($index,$net) $track_y
            set track_y [expr {$track_y + $gen(track)}]
        }
        foreach strip $strips {
            lassign $strip sx snet sy
            set ty $track($index,$snet)
            rect metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] [expr {$ty + 0.16}]
            lappend pins($index,$snet) $sx
        }
        incr index
        set y [expr {$track_y + 0.3}]
    }
    set top $y

    # nets that need a column: ports and nets in more than one channel
    foreach key [array names pins] {
        lassign [split $key ,] channel net
        lappend channels_of($net) $channel
    }
    set x [expr {$right + 0.3}]
    foreach net [lsort [array names channels_of]] {
        if {[llength $channels_of($net)] > 1 || $net in $ports} {
            set column_x($net) [expr {$x + 0.2}]
            set x [expr {$x + $gen(column)}]
        }
    }
    set width [expr {$x + 0.1}]

    # tracks, vias and columns
    foreach key [array names pins] {
        lassign [split $key ,] channel net
        set ty $track($channel,$net)
        set xs [lsort -real $pins($key)]
        set x1 [expr {[lindex $xs 0] - 0.16}]
        set x2 [expr {[lindex $xs end] + 0.16}]
        if {[info exists column_x($net)]} {
            set x2 [expr {$column_x($net) + 0.2}]
            via2_at $column_x($net) $ty
            lappend column_ys($net) $ty
        }
        rect metal2 $x1 [expr {$ty - 0.145}] $x2 [expr {$ty + 0.145}]
        foreach px $xs {
            via1_at $px $ty
            rect metal1 [expr {$px - 0.13}] [expr {$ty - 0.16}] [expr {$px + 0.13}] [expr {$ty + 0.16}]
        }
    }
    foreach net [array names column_x] {
        set ys [lsort -real $column_ys($net)]
        set y2 [expr {[lindex $ys end] + 0.2}]
        if {$net in $ports} {set y2 $top}
        set cx $column_x($net)
        rect metal3 [expr {$cx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$cx + 0.2}] $y2
        if {$net in $ports} {
            label_at $net metal3 $cx [expr {$top - 0.2}]
        }
    }
    set gen($name,width) $width
    set gen($name,height) $top
    foreach net [array names column_x] {set gen($name,$net) $column_x($net)}
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($top * 200)}]"
}

# flag latch plan, rows from the bottom
set plan(flag_latch) {
    {MIMN MD1N MD2N MD3N MRN1 MRN2 MFN1 MFN2 MOPN}
    {MIMP MD1P MD2P MD3P MRP1 MRP2 MFP1 MFP2 MOPP}
    {MHP1 MHP2 MSP1 MSP2 MHN1 MHN2 MSN1 MSN2 MONN}
    {MUP1 MUP2 MUP3 MUP4 MUN1 MUN2 MUN3 MUN4 MONP}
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
        generate $name $netlists/$name.spice $plan($name)
        save $name
        puts "  $name: [format %.2f $gen($name,width)] by [format %.2f $gen($name,height)] um"
    }
} problem]} {
    puts "FAILED $problem"
    exit 1
}
quit -noprompt
