# Switching quad layout

# device sizes
set finger_width 6
set gate_length 0.15
set group_fingers 4
set dummy_fingers 1

# switches as drain, gate and source, one group of each in every row
# The second row is the first turned through 180 degrees, so all four switches share the array center.
set switches {A {ifp lp fp} B {ifn ln fp} C {ifp ln fn} D {ifn lp fn}}
set rows {{A B C D} {D C B A}}

# metal 2 tracks of each row and of the channel from north to south, and the gate side bar of each column
set row_tracks {{ifp fp fn ifn} {ifn fn fp ifp}}
set channel_tracks {lp ln}
set gate_sides {w w e e}

# spacings and strap offsets from the array center, in um
set group_gap 1.0
set channel 1.4
set ring_gap 0.8
set ring_width 0.5
set track_width 0.4
set track_space 0.3
set track_overhang 0.3
set strap_width 0.4
set side_width 0.2
# The side bar stands 0.2 um off the end strip, because the via pads widen the strip there.
set side_space 0.2
set link_width 0.3
set straps {ifp -1.4 fp -0.5 fn 0.5 ifn 1.4}

# geometry of the kit's nfet generator
set contact_inset 0.145
set strip_inset 0.03
set pad_offset 0.275
set pad_half_height 0.115

proc snap_um {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set xa [snap_um [expr {min($x1, $x2)}]]
    set xb [snap_um [expr {max($x1, $x2)}]]
    set ya [snap_um [expr {min($y1, $y2)}]]
    set yb [snap_um [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {x y} {
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paint_rect m3 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Place one generator device with its lower left corner at x, y and return its bounding box in um.
proc place {name fingers x y} {
    global finger_width gate_length
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $finger_width l $gate_length nf $fingers guard 0
    set bounds {}
    foreach value [box values] {
        lappend bounds [magic::i2u $value]
    }
    return $bounds
}

# check the group size, because the IF node must take both end strips of a group
if {$group_fingers % 2} {
    error "group_fingers must be even, not $group_fingers"
}

# draw into the empty cell that Magic starts with, so no earlier quad.mag is read
cellname rename (UNNAMED) quad
snap internal

# place each row from the west, the first above the channel and the second below it
set groups {}
set dummies {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set row_y [expr {$row == 0 ? $channel / 2 : -$channel / 2 - $height}]
    set bounds [place dummy_${row}_w $dummy_fingers 0 $row_y]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    lappend dummies $bounds
    set x [expr {[lindex $bounds 2] + $group_gap}]
    set column 0
    foreach switch [lindex $rows $row] {
        set bounds [place ${switch}_${row}_${column} $group_fingers $x $row_y]
        lappend groups [list $switch $row $column $bounds]
        set x [expr {[lindex $bounds 2] + $group_gap}]
        incr column
    }
    lappend dummies [place dummy_${row}_e $dummy_fingers $x $row_y]
}

# find the array extent
set west 1e9
set east -1e9
set south 1e9
set north -1e9
foreach bounds [concat $dummies [lmap group $groups {lindex $group 3}]] {
    lassign $bounds x1 y1 x2 y2
    set west [expr {min($west, $x1)}]
    set south [expr {min($south, $y1)}]
    set east [expr {max($east, $x2)}]
    set north [expr {max($north, $y2)}]
}

# check that each column carries one LO net in both rows
set column_nets {}
foreach group $groups {
    lassign $group switch row column
    set gate [lindex [dict get $switches $switch] 1]
    if {[dict exists $column_nets $column] && [dict get $column_nets $column] ne $gate} {
        error "column $column mixes [dict get $column_nets $column] and $gate"
    }
    dict set column_nets $column $gate
}

# wire each group
set column_x {}
set track_y {}
set track_reach {}
set link_ends {}
foreach group $groups {
    lassign $group switch row column bounds
    lassign $bounds x1 y1 x2 y2
    lassign [dict get $switches $switch] drain gate source
    set pitch [expr {($x2 - $x1 - 2 * $contact_inset) / $group_fingers}]
    set center_y [expr {($y1 + $y2) / 2}]
    dict set column_x $column [expr {($x1 + $x2) / 2}]
    set strip_top [expr {$center_y + $finger_width / 2}]
    set strip_bottom [expr {$center_y - $finger_width / 2}]
    set pad_top [expr {$strip_top + $pad_offset}]
    set pad_bottom [expr {$strip_bottom - $pad_offset}]
    dict set link_ends $row $column [expr {$row == 0 ? $pad_bottom : $pad_top}]

    # join the gate pads with bars and a side bar outside the end strip
    if {[lindex $gate_sides $column] eq "w"} {
        set side_inner [expr {$x1 + $strip_inset - $side_space}]
        set side_outer [expr {$side_inner - $side_width}]
        set bar_end [expr {$x2 - $strip_inset}]
    } else {
        set side_inner [expr {$x2 - $strip_inset + $side_space}]
        set side_outer [expr {$side_inner + $side_width}]
        set bar_end [expr {$x1 + $strip_inset}]
    }
    foreach pad_y [list $pad_top $pad_bottom] {
        paint_rect m1 $side_outer [expr {$pad_y - $pad_half_height}] $bar_end [expr {$pad_y + $pad_half_height}]
    }
    paint_rect m1 $side_outer [expr {$pad_bottom - $pad_half_height}] $side_inner [expr {$pad_top + $pad_half_height}]

    # drop each strip onto its row track, IF on the even strips and the folding node on the odd ones
    set tracks [lindex $row_tracks $row]
    set spacing [expr {$finger_width / [llength $tracks]}]
    for {set strip 0} {$strip <= $group_fingers} {incr strip} {
        set net [expr {$strip % 2 == 0 ? $drain : $source}]
        set y [expr {$strip_top - ([lsearch -exact $tracks $net] + 0.5) * $spacing}]
        set x [expr {$x1 + $contact_inset + $strip * $pitch}]
        dict set track_y $row $net $y
        dict lappend track_reach $row,$net $x
        via1 $x $y
    }
}
set last_column [expr {[dict size $column_x] - 1}]

# link the gates of each column across the channel and tap them onto the LO tracks
set lo_y {}
set count [llength $channel_tracks]
for {set index 0} {$index < $count} {incr index} {
    dict set lo_y [lindex $channel_tracks $index] [expr {(($count - 1) / 2.0 - $index) * ($track_width + $track_space)}]
}
dict for {column x} $column_x {
    set upper [expr {[dict get $link_ends 0 $column] + $pad_half_height}]
    set lower [expr {[dict get $link_ends 1 $column] - $pad_half_height}]
    paint_rect m1 [expr {$x - $link_width / 2}] $lower [expr {$x + $link_width / 2}] $upper
    via1 $x [dict get $lo_y [dict get $column_nets $column]]
}
set lo_west [expr {[dict get $column_x 0] - $track_overhang}]
set lo_east [expr {[dict get $column_x $last_column] + $track_overhang}]
dict for {net y} $lo_y {
    paint_rect m2 $lo_west [expr {$y - $track_width / 2}] $lo_east [expr {$y + $track_width / 2}]
}

# join the rows with metal 3 straps, all of one length
set strap_north -1e9
set strap_south 1e9
foreach row [dict keys $track_y] {
    dict for {net y} [dict get $track_y $row] {
        set strap_north [expr {max($strap_north, $y + $track_width / 2)}]
        set strap_south [expr {min($strap_south, $y - $track_width / 2)}]
    }
}
set strap_x {}
dict for {net offset} $straps {
    set x [expr {($west + $east) / 2 + $offset}]
    dict set strap_x $net $x
    paint_rect m3 [expr {$x - $strap_width / 2}] $strap_south [expr {$x + $strap_width / 2}] $strap_north
    foreach row [dict keys $track_y] {
        via2 $x [dict get $track_y $row $net]
        dict lappend track_reach $row,$net $x
    }
}

# draw each row track on metal 2 from its first via to its last
dict for {key reach} $track_reach {
    lassign [split $key ,] row net
    set y [dict get $track_y $row $net]
    set start [expr {[tcl::mathfunc::min {*}$reach] - $track_overhang}]
    set stop [expr {[tcl::mathfunc::max {*}$reach] + $track_overhang}]
    paint_rect m2 $start [expr {$y - $track_width / 2}] $stop [expr {$y + $track_width / 2}]
}

# tie the dummies to the guard ring with metal 1 over the whole device
set ring_west [expr {$west - $ring_gap}]
set ring_east [expr {$east + $ring_gap}]
set ring_south [expr {$south - $ring_gap}]
set ring_north [expr {$north + $ring_gap}]
foreach bounds $dummies {
    lassign $bounds x1 y1 x2 y2
    if {$x1 <= $west} {
        paint_rect m1 $ring_west $y1 [expr {$x2 - $strip_inset}] $y2
    } else {
        paint_rect m1 [expr {$x1 + $strip_inset}] $y1 $ring_east $y2
    }
}

# draw the substrate guard ring, contacted to metal 1 all round
set inset [expr {($ring_width - 0.17) / 2}]
foreach {layer shrink} [list psd 0 psc $inset li 0 mcon $inset m1 0] {
    set outer_west [expr {$ring_west - $ring_width + $shrink}]
    set outer_east [expr {$ring_east + $ring_width - $shrink}]
    set outer_south [expr {$ring_south - $ring_width + $shrink}]
    set outer_north [expr {$ring_north + $ring_width - $shrink}]
    set inner_west [expr {$ring_west - $shrink}]
    set inner_east [expr {$ring_east + $shrink}]
    set inner_south [expr {$ring_south - $shrink}]
    set inner_north [expr {$ring_north + $shrink}]
    paint_rect $layer $outer_west $outer_south $outer_east $inner_south
    paint_rect $layer $outer_west $inner_north $outer_east $outer_north
    paint_rect $layer $outer_west $outer_south $inner_west $outer_north
    paint_rect $layer $inner_east $outer_south $outer_east $outer_north
}

# label the ports in the order of the schematic
set index 1
foreach net {fp fn lp ln ifp ifn vss} {
    if {[dict exists $strap_x $net]} {
        set x [dict get $strap_x $net]
        port_label $net m3 [expr {$x - 0.15}] [expr {$strap_north - 0.6}] [expr {$x + 0.15}] [expr {$strap_north - 0.3}] $index
    } elseif {[dict exists $lo_y $net]} {
        set y [dict get $lo_y $net]
        port_label $net m2 $lo_west [expr {$y - 0.15}] [expr {$lo_west + 0.3}] [expr {$y + 0.15}] $index
    } else {
        port_label $net m1 [expr {$ring_west - $ring_width}] 0 $ring_west 0.5 $index
    }
    incr index
}

# save the cells and write the GDS
writeall force
gds write ../../gds/quad.gds
quit -noprompt
