# OTA transconductor layout

# device sizes
set input_width 4.5
set input_length 0.15
set input_fingers 128
set cascode_width 10
set cascode_length 0.18
set cascode_fingers 120
set group_fingers 4
set dummy_fingers 2
set bias_length 37.9
set common_length 2.48
set feed_length 3.2
set cap_unit 25.6
set cap_columns 3
set cap_rows 2

# generator geometry
# Below a gate length of 0.185 um the pfet generator keeps a finger pitch of 0.48 um and
# alternates the gate contacts between the top and bottom ends of the fingers.
set pitch 0.48
set cell_margin 0.65
set bias_width 0.69
set feed_width 5.73

# Paint a rectangle given by two corners in microns
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Label a net on a metal layer
proc tag {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name center $layer
}

# Paint a via of the given layer inside a rectangle, inset so the metals surround it
proc via {layer x1 y1 x2 y2} {
    set inset [dict get {via1 0.03 via2 0.05 via3 0.05} $layer]
    rect $layer [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# Generate a kit device cell and return its name, leaving no instance behind
proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

# Place a cell with its origin at x y and return its bounding box
proc place {def name x y {orient ""}} {
    getcell $def {*}$orient child 0 0 parent $x $y
    identify $name
    return [box values]
}

# Substrate or well tap ring on li and metal1, centred on the given rectangle
# The contact rows stop short of the corners, where li could not enclose them.
proc tap_ring {diff contact x y} {
    foreach {half layer} [list 0.225 $diff 0.1 locali 0.17 metal1 0.085 $contact 0.085 mcon] {
        set inset [expr {$layer in {locali metal1} || $layer eq $diff ? 0 : 0.4}]
        set x1 [expr {$x - $inset}]
        set y1 [expr {$y - $inset}]
        rect $layer [expr {-$x1 - $half}] [expr {-$y - $half}] [expr {$x1 + $half}] [expr {-$y + $half}]
        rect $layer [expr {-$x1 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
        rect $layer [expr {-$x - $half}] [expr {-$y1 - $half}] [expr {-$x + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x - $half}] [expr {-$y1 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
    }
}

# Strap the gates of one finger group on the side that faces its gate line
# Poly joins every finger end, metal1 joins the contacts, and a tab runs to the line.
proc gate_strap {x yc w nf flip side tab line} {
    global pitch
    set odd [expr {($side > 0) != $flip}]
    set pads {}
    for {set k $odd} {$k < $nf} {incr k 2} {
        lappend pads [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    set edge [expr {$yc + $side * $w / 2.0}]
    set p0 [lindex $pads 0]
    set p1 [lindex $pads end]
    rect poly [expr {min($first - 0.075, $p0 - 0.165)}] [expr {$edge + $side * 0.1}] \
        [expr {max($last + 0.075, $p1 + 0.165)}] [expr {$edge + $side * 0.485}]

    # Join the contacts at both ends, because a lone gate contact is below the metal1 area rule
    foreach end [list $side [expr {-$side}]] {
        set rim [expr {$yc + $end * $w / 2.0}]
        rect metal1 [expr {min($p0 - 0.145, $first - 0.2)}] [expr {$rim + $end * 0.205}] \
            [expr {max($p1 + 0.145, $last + 0.2)}] [expr {$rim + $end * 0.435}]
    }
    if {$line eq ""} {
        return $edge
    }
    lassign $line low high
    set tip [expr {$side > 0 ? $high : $low}]
    if {$tab eq "left"} {
        set t0 [expr {$p0 - 0.145}]
    } else {
        set t0 [expr {$p1 - 0.175}]
    }
    rect metal1 $t0 [expr {$edge + $side * 0.205}] [expr {$t0 + 0.32}] $tip
    via via1 $t0 [expr {$low + 0.03}] [expr {$t0 + 0.32}] [expr {$high - 0.03}]
}

# Via from a source or drain stripe to a bus, with metal1 widened to enclose it
proc stripe_via {x low high} {
    rect metal1 [expr {$x - 0.13}] [expr {$low + 0.04}] [expr {$x + 0.13}] [expr {$high - 0.04}]
    rect via1 [expr {$x - 0.13}] [expr {$low + 0.1}] [expr {$x + 0.13}] [expr {$high - 0.1}]
}

# Draw one row of finger groups in alternating order with a dummy group at each end
# nets holds {drain source gate} for sides A and B, buses and lines map nets to {low high}.
proc draw_row {name def dummy w ng yc flip first nets buses lines side tab} {
    global pitch cell_margin group_fingers dummy_fingers
    set nf $group_fingers
    set width [expr {$nf * $pitch + $cell_margin}]
    set dummy_width [expr {$dummy_fingers * $pitch + $cell_margin}]
    set orient [expr {$flip ? "v" : ""}]

    for {set j 0} {$j < $ng} {incr j} {
        set x [expr {($j - ($ng - 1) / 2.0) * $width}]
        set bbox [place $def ${name}_$j $x $yc $orient]
        if {abs([lindex $bbox 2] - [lindex $bbox 0] - $width) > 0.001} {
            error "group width [lindex $bbox 2] - [lindex $bbox 0] is not $width"
        }
        lassign [lindex $nets [expr {($j + $first) % 2}]] drain source gate

        # connect the stripes to their buses
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            if {![dict exists $buses $net]} continue
            set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
            lassign [dict get $buses $net] low high
            stripe_via $xs $low $high
        }

        gate_strap $x $yc $w $nf $flip $side $tab [dict get $lines $gate]
    }

    # tie every dummy terminal to vdd
    set ends {}
    foreach sign {-1 1} {
        set xd [expr {$sign * ($ng / 2.0 * $width + $dummy_width / 2.0)}]
        place $dummy ${name}_dummy[expr {$sign > 0}] $xd $yc $orient
        set edge [gate_strap $xd $yc $w $dummy_fingers $flip $side $tab ""]
        set reach [expr {$dummy_fingers / 2.0 * $pitch + 0.115}]
        rect metal1 [expr {$xd - $reach}] [expr {$edge - $side * 0.3}] \
            [expr {$xd + $reach}] [expr {$edge + $side * 0.435}]
        if {[dict exists $buses vdd]} {
            lassign [dict get $buses vdd] low high
            for {set k 0} {$k <= $dummy_fingers} {incr k} {
                stripe_via [expr {$xd + ($k - $dummy_fingers / 2.0) * $pitch}] $low $high
            }
        }
        lappend ends [expr {$xd + $sign * $reach}] $edge
    }
    return $ends
}

# Start from an empty cell
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
load ota
units microns
snap internal
drc off

# Generate the device cells
puts "ota: generating devices"
set input_cell [device sky130_fd_pr__pfet_01v8 w $input_width l $input_length nf $group_fingers guard 0]
set cascode_cell [device sky130_fd_pr__pfet_01v8 w $cascode_width l $cascode_length nf $group_fingers guard 0]
set input_dummy [device sky130_fd_pr__pfet_01v8 w $input_width l $input_length nf $dummy_fingers guard 0]
set cascode_dummy [device sky130_fd_pr__pfet_01v8 w $cascode_width l $cascode_length nf $dummy_fingers guard 0]
set bias_cell [device sky130_fd_pr__res_high_po_0p69 w $bias_width l $bias_length guard 1]
set common_cell [device sky130_fd_pr__res_high_po_0p69 w $bias_width l $common_length guard 1]
set feed_cell [device sky130_fd_pr__res_high_po_5p73 w $feed_width l $feed_length guard 1]
set cap_cell [device sky130_fd_pr__cap_mim_m3_1 w $cap_unit l $cap_unit nx $cap_columns ny $cap_rows]

# Check that each device splits into two rows of groups
foreach fingers [list $input_fingers $cascode_fingers] {
    if {$fingers % (2 * $group_fingers)} {
        error "$fingers fingers do not split into two rows of groups of $group_fingers"
    }
}
# row size, each row holds half the groups of both sides
set input_groups [expr {$input_fingers / $group_fingers}]
set cascode_groups [expr {$cascode_fingers / $group_fingers}]
set group_width [expr {$group_fingers * $pitch + $cell_margin}]
set dummy_width [expr {$dummy_fingers * $pitch + $cell_margin}]
set input_half [expr {$input_groups / 2 * $group_width + $dummy_width}]
set cascode_half [expr {$cascode_groups / 2 * $group_width + $dummy_width}]
set row_half [expr {max($input_half, $cascode_half)}]

# vertical plan of the upper half, the lower half is its mirror
set cascode_low 2.0
set input_low [expr {$cascode_low + $cascode_width + 1.6}]
set input_high [expr {$input_low + $input_width}]
set near_line [list [expr {$input_high + 0.85}] [expr {$input_high + 1.35}]]
set far_line [list [expr {$input_high + 1.75}] [expr {$input_high + 2.25}]]
set ntap_y [expr {$input_high + 2.9}]
set ptap_y [expr {$ntap_y + 1.5}]
set bias_y [expr {$ptap_y + 3.5}]
set common_y [expr {$bias_y + 3.5}]
set feed_y [expr {-($ptap_y + 6.0)}]
set upper_line {0.3 0.8}
set lower_line {-0.8 -0.3}

# horizontal plan of the left side, the right side is its mirror
set ntap_x [expr {$row_half + 1.5}]
set ptap_x [expr {$ntap_x + 1.5}]
set ox_spine [list [expr {$ptap_x + 0.8}] [expr {$ptap_x + 1.6}]]
set s_spine [list [expr {$ptap_x + 2.0}] [expr {$ptap_x + 2.8}]]
set g_spine [list [expr {$ptap_x + 3.2}] [expr {$ptap_x + 4.0}]]
set feed_spine [list [expr {$ptap_x + 5.2}] [expr {$ptap_x + 6.0}]]
set cross_spine [list [expr {$ptap_x + 8.9}] [expr {$ptap_x + 9.7}]]
set cap_edge [expr {$ptap_x + 10.5}]

# Split a diffusion height into bus tracks
proc bus_rows {low high count} {
    set step [expr {($high - $low) / double($count)}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [list [expr {$low + $k * $step + ($count > 3 ? 0.2 : 0.15)}] \
            [expr {$low + ($k + 1) * $step - ($count > 3 ? 0.2 : 0.15)}]]
    }
    return $rows
}

# Mirror a track about the centre line
proc mirror {range} {
    lassign $range low high
    return [list [expr {-$high}] [expr {-$low}]]
}

set cascode_buses [bus_rows $cascode_low [expr {$cascode_low + $cascode_width}] 4]
set input_buses [bus_rows $input_low $input_high 3]

# Upper cascode buses from the centre outwards: oxp oxn s1 s2, upper input buses: s2 s1 vdd.
# The lower rows carry the other side's net on each mirrored bus.
set upper_cascode [dict create oxp [lindex $cascode_buses 0] oxn [lindex $cascode_buses 1] \
    s1 [lindex $cascode_buses 2] s2 [lindex $cascode_buses 3]]
set lower_cascode [dict create oxn [mirror [lindex $cascode_buses 0]] oxp [mirror [lindex $cascode_buses 1]] \
    s2 [mirror [lindex $cascode_buses 2]] s1 [mirror [lindex $cascode_buses 3]]]
set upper_input [dict create s2 [lindex $input_buses 0] s1 [lindex $input_buses 1] vdd [lindex $input_buses 2]]
set lower_input [dict create s1 [mirror [lindex $input_buses 0]] s2 [mirror [lindex $input_buses 1]] \
    vdd [mirror [lindex $input_buses 2]]]
set upper_gates [dict create g1 $near_line g2 $far_line]
set lower_gates [dict create g2 [mirror $near_line] g1 [mirror $far_line]]
set cascode_gates [dict create c3 $upper_line c4 $lower_line]

set input_nets {{s1 vdd g1} {s2 vdd g2}}
set cascode_nets {{oxp s1 c3} {oxn s2 c4}}
set input_y [expr {($input_low + $input_high) / 2.0}]
set cascode_y [expr {$cascode_low + $cascode_width / 2.0}]

# Place the rows, input rows outside and cascode rows inside
puts "ota: placing 4 rows of $input_groups input and $cascode_groups cascode groups"
draw_row in_up $input_cell $input_dummy $input_width $input_groups $input_y 0 0 \
    $input_nets $upper_input $upper_gates 1 left
draw_row in_down $input_cell $input_dummy $input_width $input_groups [expr {-$input_y}] 1 1 \
    $input_nets $lower_input $lower_gates -1 right
set upper_ends [draw_row cas_up $cascode_cell $cascode_dummy $cascode_width $cascode_groups \
    $cascode_y 0 0 $cascode_nets $upper_cascode $cascode_gates -1 left]
set lower_ends [draw_row cas_down $cascode_cell $cascode_dummy $cascode_width $cascode_groups \
    [expr {-$cascode_y}] 1 1 $cascode_nets $lower_cascode $cascode_gates 1 right]

# Return the extent of a bus or line, which reaches the spine on its side
proc span {net} {
    global row_half ntap_x ox_spine s_spine g_spine feed_spine cross_spine
    set reach [dict create vdd [list -$ntap_x $ntap_x] \
        oxp [list -[lindex $ox_spine 1] $row_half] oxn [list -$row_half [lindex $ox_spine 1]] \
        s1 [list -[lindex $s_spine 1] $row_half] s2 [list -$row_half [lindex $s_spine 1]] \
        g1 [list -[lindex $g_spine 1] $row_half] g2 [list -$row_half [lindex $g_spine 1]] \
        c3 [list -[lindex $feed_spine 1] [lindex $cross_spine 1]] \
        c4 [list -[lindex $cross_spine 1] [lindex $feed_spine 1]]]
    lassign [dict get $reach $net] low high
    return [list [expr {$low - 0.2}] [expr {$high + 0.2}]]
}
# Paint the buses and gate lines
puts "ota: wiring the rows"
foreach rows [list $upper_cascode $lower_cascode $upper_input $lower_input \
        $upper_gates $lower_gates $cascode_gates] {
    dict for {net range} $rows {
        lassign [span $net] x1 x2
        rect metal2 $x1 [lindex $range 0] $x2 [lindex $range 1]
    }
}

# Strap the input drains to the cascode sources on metal3, one strap at each cascode group
# Every strap spans both drain buses, so s1 and s2 see the same wiring.
foreach half {1 -1} cascode [list $upper_cascode $lower_cascode] input [list $upper_input $lower_input] {
    set low [expr {min([lindex [dict get $cascode s1] 0], [lindex [dict get $cascode s2] 0],
        [lindex [dict get $input s1] 0], [lindex [dict get $input s2] 0])}]
    set high [expr {max([lindex [dict get $cascode s1] 1], [lindex [dict get $cascode s2] 1],
        [lindex [dict get $input s1] 1], [lindex [dict get $input s2] 1])}]
    for {set j 0} {$j < $cascode_groups} {incr j} {
        set x [expr {($j - ($cascode_groups - 1) / 2.0) * $group_width}]
        set net [expr {(($j + ($half < 0)) % 2) ? "s2" : "s1"}]
        rect metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        foreach rows [list $cascode $input] {
            lassign [dict get $rows $net] y1 y2
            via via2 [expr {$x - 0.25}] [expr {$y1 + 0.05}] [expr {$x + 0.25}] [expr {$y2 - 0.05}]
        }
    }
}

# Draw the well and the tap rings
puts "ota: wells and taps"
rect nwell [expr {-$ntap_x - 0.5}] [expr {-$ntap_y - 0.5}] [expr {$ntap_x + 0.5}] [expr {$ntap_y + 0.5}]
tap_ring nsd nsc $ntap_x $ntap_y
tap_ring psd psc $ptap_x $ptap_y

# Add a tap row on li between the cascode rows, so every pfet lies within the latch-up distance of a tap
rect nsd [expr {-$ntap_x}] -0.225 $ntap_x 0.225
rect locali [expr {-$ntap_x}] -0.1 $ntap_x 0.1
rect nsc [expr {-$ntap_x + 0.4}] -0.085 [expr {$ntap_x - 0.4}] 0.085
# Tie the supply buses and the cascode dummies to the well ring
foreach rows [list $upper_input $lower_input] {
    lassign [dict get $rows vdd] low high
    foreach sign {-1 1} {
        via via1 [expr {$sign * $ntap_x - 0.16}] $low [expr {$sign * $ntap_x + 0.16}] $high
    }
}
foreach {x edge} [concat $upper_ends $lower_ends] {
    set side [expr {$edge > 0 ? -1 : 1}]
    rect metal1 $x [expr {$edge + $side * 0.205}] [expr {$x > 0 ? $ntap_x : -$ntap_x}] \
        [expr {$edge + $side * 0.435}]
}
tag vdd metal1 -1 [expr {$ntap_y - 0.17}] 1 [expr {$ntap_y + 0.17}]
tag vss metal1 -1 [expr {$ptap_y - 0.17}] 1 [expr {$ptap_y + 0.17}]

# passive geometry
puts "ota: passives"
set cap_pitch_x [expr {$cap_unit + 3.06}]
set cap_pitch_y [expr {$cap_unit + 1.6}]
set cap_half_x [expr {($cap_columns * $cap_pitch_x - 1.2) / 2.0}]
set cap_half_y [expr {$cap_rows * $cap_pitch_y / 2.0}]
set cap_x [expr {$cap_edge + $cap_half_x}]
set cap_y [expr {$cap_half_y + 1.8}]
set bias_half [expr {$bias_length / 2.0}]
set common_half [expr {$common_length / 2.0}]
set feed_half [expr {$feed_length / 2.0}]

# Join the plates of an array column by column with metal4 bars
# The top plates meet at the bar on the side given by way, the bottom plates at the other one.
proc cap_bars {x y flip way reach_top reach_bottom} {
    global cap_columns cap_pitch_x cap_half_x cap_half_y cap_unit
    set top_tab -0.73
    set bottom_tab [expr {-0.73 + $cap_unit / 2.0 + 1.4}]
    for {set i 0} {$i < $cap_columns} {incr i} {
        set column [expr {$x + $flip * ($i - ($cap_columns - 1) / 2.0) * $cap_pitch_x}]
        foreach tab [list $top_tab $bottom_tab] end [list $way [expr {-$way}]] {
            set tx [expr {$column + $flip * $tab}]
            rect metal4 [expr {$tx - 0.26}] [expr {$y + $end * ($cap_half_y - 0.2)}] \
                [expr {$tx + 0.26}] [expr {$y + $end * ($cap_half_y + 0.4)}]
        }
    }
    foreach end [list $way [expr {-$way}]] reach [list $reach_top $reach_bottom] {
        set x1 [expr {$x - $flip * $cap_half_x}]
        set x2 [expr {$reach eq "" ? $x + $flip * $cap_half_x : $reach}]
        rect metal4 $x1 [expr {$y + $end * ($cap_half_y + 0.4)}] $x2 [expr {$y + $end * ($cap_half_y + 1.4)}]
    }
    return [list [expr {$x - $flip * $cap_half_x}] [expr {$y + $way * ($cap_half_y + 0.9)}]]
}

# Mirror a horizontal range onto the side given by sx
# Place a gate resistor beside its gate spine, outer end to the spine and inner end to the centre
proc gate_resistor {cell name sx gx1 gx2 half y} {
    set x [expr {$sx * ((abs($gx1) + abs($gx2)) / 2.0 - $half - 0.04)}]
    place $cell $name $x $y 90
    set outer [expr {$x + $sx * ($half + 0.4)}]
    set tip [expr {$x + $sx * ($half + 1.6)}]
    via via1 $outer [expr {$y - 0.16}] $tip [expr {$y + 0.16}]
    rect metal2 $tip [expr {$y - 0.3}] $gx1 [expr {$y + 0.3}]
    via via2 $gx1 [expr {$y - 0.3}] $gx2 [expr {$y + 0.3}]
    rect metal1 [expr {$x - $sx * ($half + 1.0)}] [expr {$y - 0.2}] 0 [expr {$y + 0.2}]
}

proc at {sx range} {
    list [expr {$sx * [lindex $range 0]}] [expr {$sx * [lindex $range 1]}]
}

# Draw the spines and passives of the left side, then mirror them for the right
foreach sx {-1 1} suffix {1 2} {
    lassign [expr {$sx < 0 ? {g1 s1 oxp c3 c4 rfp} : {g2 s2 oxn c4 c3 rfn}}] gate drain ox feed cross pin

    # join the upper and lower rows on metal3 spines
    lassign [at $sx $ox_spine] x1 x2
    set ys {}
    foreach rows [list $upper_cascode $lower_cascode] {
        lassign [dict get $rows $ox] low high
        via via2 $x1 [expr {$low + 0.05}] $x2 [expr {$high - 0.05}]
        lappend ys $low $high
    }
    rect metal3 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
    tag $ox metal3 $x1 -0.3 $x2 0.3

    lassign [at $sx $s_spine] x1 x2
    set ys {}
    foreach rows [list $upper_cascode $lower_cascode $upper_input $lower_input] {
        lassign [dict get $rows $drain] low high
        via via2 $x1 [expr {$low + 0.05}] $x2 [expr {$high - 0.05}]
        lappend ys $low $high
    }
    rect metal3 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
    tag $drain metal3 $x1 2.0 $x2 2.6

    lassign [at $sx $g_spine] gx1 gx2
    foreach rows [list $upper_gates $lower_gates] {
        lassign [dict get $rows $gate] low high
        via via2 $gx1 $low $gx2 $high
    }
    rect metal3 $gx1 [lindex [dict get $lower_gates $gate] 0] $gx2 [expr {$common_y + 0.3}]
    tag $gate metal3 $gx1 8.0 $gx2 8.6

    # place the gate bias resistor along the top edge, its inner end on vrfb
    gate_resistor $bias_cell rb$suffix $sx $gx1 $gx2 $bias_half $bias_y

    # place the gate common-mode resistor above it, its inner end on vgc
    gate_resistor $common_cell rg$suffix $sx $gx1 $gx2 $common_half $common_y

    # place the cascode gate feed resistor below the rows, its lower end on vcg
    lassign [at $sx $feed_spine] fx1 fx2
    set feed_x [expr {($fx1 + $fx2) / 2.0}]
    place $feed_cell rc$suffix $feed_x $feed_y
    set line [dict get $cascode_gates $feed]
    via via2 $fx1 [lindex $line 0] $fx2 [lindex $line 1]
    set contact [expr {$feed_y + $feed_half + 0.3}]
    rect metal3 $fx1 [lindex $line 1] $fx2 $contact
    rect metal2 $fx1 $contact $fx2 [expr {$contact + 1.2}]
    via via2 $fx1 $contact $fx2 [expr {$contact + 1.2}]
    via via1 $fx1 $contact $fx2 [expr {$contact + 1.2}]
    set vcg_y [expr {$feed_y - $feed_half - 1.2}]
    via via1 [expr {$feed_x - 1.5}] [expr {$vcg_y - 0.3}] [expr {$feed_x + 1.5}] [expr {$vcg_y + 0.3}]
    rect metal2 [expr {$feed_x + $sx * 1.6}] [expr {$vcg_y - 0.3}] 0 [expr {$vcg_y + 0.3}]

    # place the coupling capacitor above and the cross-coupled capacitor below
    set flip [expr {$sx < 0 ? 1 : -1}]
    set orient [expr {$sx < 0 ? "" : "h"}]
    set bbox [place $cap_cell cin$suffix [expr {$sx * $cap_x}] $cap_y $orient]
    if {abs([lindex $bbox 2] - [lindex $bbox 0] - 2 * $cap_half_x) > 0.001} {
        error "capacitor array width [lindex $bbox 2] - [lindex $bbox 0] is not [expr {2 * $cap_half_x}]"
    }
    place $cap_cell c[expr {$suffix + 4}] [expr {$sx * $cap_x}] [expr {-$cap_y}] $orient

    lassign [cap_bars [expr {$sx * $cap_x}] $cap_y $flip 1 "" $gx1] px py
    tag $pin metal4 $px [expr {$py - 0.4}] [expr {$px - $sx * 1.0}] [expr {$py + 0.4}]
    via via3 $gx1 [expr {$cap_y - $cap_half_y - 1.4}] $gx2 [expr {$cap_y - $cap_half_y - 0.4}]

    lassign [at $sx $s_spine] x1 x2
    cap_bars [expr {$sx * $cap_x}] [expr {-$cap_y}] $flip 1 $x1 ""
    via via3 $x1 [expr {-$cap_y + $cap_half_y + 0.4}] $x2 [expr {-$cap_y + $cap_half_y + 1.4}]

    # run the cross-coupled bottom plate to the other side's cascode gate line
    lassign [at $sx $cross_spine] cx1 cx2
    set line [dict get $cascode_gates $cross]
    rect metal3 [expr {$sx * ($cap_edge + 0.1)}] -8.0 $cx1 -4.0
    rect metal3 $cx1 -8.0 $cx2 [lindex $line 1]
    via via2 $cx1 [lindex $line 0] $cx2 [lindex $line 1]
}
# Label the bias inputs and the cascode gate lines
tag vrfb metal1 -0.5 [expr {$bias_y - 0.2}] 0.5 [expr {$bias_y + 0.2}]
tag vgc metal1 -0.5 [expr {$common_y - 0.2}] 0.5 [expr {$common_y + 0.2}]
tag vcg metal2 -0.5 [expr {$vcg_y - 0.3}] 0.5 [expr {$vcg_y + 0.3}]
foreach net {c3 c4} {
    lassign [dict get $cascode_gates $net] low high
    tag $net metal2 -0.5 $low 0.5 $high
}

# Save the cells and write the GDS
puts "ota: saving"
select top cell
save ota
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
gds write ../../gds/ota.gds
puts "ota: done"
quit -noprompt
