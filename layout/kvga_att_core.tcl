# kvga_att_core layout

# Device sizes, from the schematic (total width in um, fingers)
set replica {8 4}
set replica_feed {1.0 0.6}
set switch_length 0.13
# Line legs of each node: name, total width, fingers and bit bus
array set legs {
    N1 {{4A 14.56 7 ON2}}
    N2 {}
    N3 {{4B 14.56 7 ON2} {2A 7.48 4 ON1}}
    N4 {}
    N5 {{2B 5.91 3 ON1} {1 6.39 3 ON0}}
}
array set line_cap {N1 2.00 N2 8.03 N3 3.33 N4 9.27 N5 7.77}
array set pad_cap {IN 2.01 T8 2.00 T16 2.00 OUT 2.00}
# Tails are width by length, long in y so the leg keeps its pitch
array set pi8 {series_res {12.37 0.6} held_switch {18.8 10} bridge_switch {80.34 39}
    shunt_res {6.66 0.6} shunt_switch {9.55 5} tail_cap {13.2 30.0}}
array set pi16 {series_res {5.11 0.6} held_switch {7.72 4} bridge_switch {61.5 30}
    shunt_res {12.63 0.6} shunt_switch {17.92 8} tail_cap {13.2 30.0}}
set gate_res {0.5 9.46}
set return_res {0.5 9.6}
set tail_return_res {0.5 4.8}
set driver_nmos 0.5
set driver_pmos 1.0

# Contact cover of each finger, in percent. Full contacts couple drain and source
# columns by several fF, and the bridge switches sit across their own arms, so they
# take the least cover that still leaves a via on each column.
set contact_cover 50
set bridge_cover 25

# Floorplan, in um
set pi8_leg_x 10.5
set pi8_pitch 17.0
set line_x {57.5 70.0 82.5 93.5 104.5}
set pi16_leg_x 120.0
set pi16_pitch 20.5
# Gate wires and returns keep their place beside the tails, so the series arm's
# wiring does not move when a tail is trimmed.
array set tail_room {pi8 7.2 pi16 8.6}
set switch_y 78.0
set plane_y 71.0
set pad_y 62.0
set tie_y 32.4
set gate_res_y 25.0
array set bus_y {ON0 12.6 ON1 13.6 ON2 14.6 ON3 15.6 ON4 16.6 OFF3 17.6 OFF4 18.6 VG 9.8}
set driver_x 4.4
set driver_pitch 2.2

set out_dir build/layout
file mkdir $out_dir
random seed 1
load kvga_att_core -force

# Load the drawing procedures
source [file join [file dirname [info script]] kvga_layout.tcl]

set gate_wires {}
set tail_plates {}
set top_edge 0.0

puts "kvga_att_core: placing the RF devices"

# Run a gate wire from a switch down to the top of its gate resistor
proc gate_wire {x bar_y} {
    global gate_wires gate_res_y gate_res
    set top [expr {$gate_res_y + [lindex $gate_res 1] / 2.0 + 0.28 + 0.29}]
    wire metal3 $x $bar_y $x $top 0.3
    lappend gate_wires $x
}

# Put a node's capacitor over its riser; the island to the top edge comes last
# A node with no leg has no riser, so its capacitor sits at y and its island starts there.
set islands {}
proc island {node x y cap {bare 0}} {
    global islands
    set cap_y [expr {$bare ? $y : $y + 1.8 + $cap / 2.0 + 0.6}]
    set plate [capacitor C$node $x $cap_y $cap]
    set bottom [expr {$bare ? $cap_y : $y - 1.0}]
    lappend islands [list $node $x $bottom 1.0 [expr {$cap_y + $plate}]]
}

# Run a Metal4 ground strap down to the substrate tie
set straps {}
proc ground_strap {x1 x2 top} {
    global tie_y straps
    rect metal4 $x1 [expr {$tie_y - 0.4}] $x2 $top
    lappend straps [list $x1 [expr {$tie_y - 0.4}] $x2 $top]
}

# Draw a shunt leg of a pi section: rppd, switch, tail capacitor and DC return
# outward is -1 for the left leg and +1 for the right leg.
proc pi_leg {section node x outward extra_return} {
    global switch_y tie_y
    upvar #0 $section pi
    lassign $pi(shunt_res) res_width res_length
    lassign $pi(shunt_switch) switch_width fingers
    set suffix [expr {$outward < 0 ? "A" : "B"}]
    set name [string range $section 2 end]$suffix
    set mirror [expr {$outward > 0}]
    mos XMH$name sg13_lv_nmos $x $switch_y $switch_width $fingers $mirror $::contact_cover 0
    lassign $::mos_geometry(XMH$name) mx my finger
    lassign [split_bars XMH$name] dx1 dy1 dx2 dy2 sx1 sy1 sx2 sy2

    # Stack the shunt rppd on the drain bar
    set bottom_contact [expr {$my + $finger / 2.0 + 1.75}]
    set res_y [expr {$bottom_contact + $res_length / 2.0 + 0.28}]
    resistor XRH$name $x $res_y $res_width $res_length
    lassign [res_end XRH$name -1] _ low_y
    rect metal2 $dx1 $dy1 $dx2 $low_y
    lassign [res_end XRH$name 1] _ high_y

    # Raise the node
    set riser_y [expr {$high_y + 1.2}]
    rect metal2 [expr {$x - 1.0}] $high_y [expr {$x + 1.0}] $riser_y
    riser $x $riser_y
    island $node $x $riser_y $::pad_cap($node)
    set pad_bottom [expr {$riser_y + 1.8}]

    # Hang the tail capacitor below the switch
    set tail_y [expr {$switch_y - $finger / 2.0 - 2.1}]
    rect metal2 $sx1 $tail_y $sx2 $sy2
    riser $x $tail_y
    set cap $pi(tail_cap)
    set cap_y [expr {$tail_y - 1.8 - [lindex $cap end] / 2.0 - 0.6}]
    set plate [capacitor XCT$name $x $cap_y $cap]
    lappend ::tail_plates [list $x [expr {$cap_y - $plate}]]
    set room [expr {max($plate, $::tail_room($section))}]
    rect metal6 [expr {$x - 1.0}] $cap_y [expr {$x + 1.0}] $tail_y
    ground_strap [expr {$x - 1.0}] [expr {$x + 1.0}] $cap_y
    set strap_x [expr {$x + $outward * 2.5}]
    rect metal4 [expr {$strap_x - 0.75}] $cap_y [expr {$strap_x + 0.75}] [expr {$pad_bottom + 0.5}]
    rect metal4 $x $pad_bottom $strap_x [expr {$pad_bottom + 0.5}]

    # Return the tail node, and the line node where asked, on the inner side
    set inner [expr {-$outward}]
    set return_x [expr {$x + $inner * ($room + 1.0)}]
    lassign $::tail_return_res tail_width tail_length
    set tail_return_y [expr {$tail_y - $tail_length / 2.0 - 0.28}]
    resistor XRDT$name $return_x $tail_return_y $tail_width $tail_length
    res_end XRDT$name 1
    rect metal2 $x [expr {$tail_y - 0.3}] $return_x [expr {$tail_y + 0.3}]
    res_end XRDT$name -1 1
    wire metal1 $return_x [expr {$tail_return_y - $tail_length / 2.0 - 0.28}] $return_x $tie_y 0.46
    lassign $::return_res return_width return_length
    set return_y [expr {$tail_y - $return_length / 2.0 - 0.28}]
    if {$extra_return} {
        set extra_x [expr {$return_x + $inner * 1.5}]
        resistor XRDT[string range $section 2 end] $extra_x $return_y $return_width $return_length
        lassign [res_end XRDT[string range $section 2 end] 1] _ extra_top
        res_end XRDT[string range $section 2 end] -1 1
        wire metal1 $extra_x [expr {$return_y - $return_length / 2.0 - 0.28}] $extra_x $tie_y 0.46
    }

    # Take the gate outward and tie the substrate
    set gate_x [expr {$x + $outward * ($room + 0.8)}]
    gate_wire $gate_x [gate_out XMH$name $gate_x]
    set tap_x [expr {$x + $outward * ([lindex [mos_edges XMH$name] 1] - $x + 1.1)}]
    ground_tap $tap_x $switch_y
    rect metal4 $tap_x [expr {$switch_y - 0.4}] $strap_x [expr {$switch_y + 0.4}]

    # Turn the node toward the series arm
    set corner_x [expr {$x + $inner * ($res_width / 2.0 + 0.8)}]
    rect metal2 [expr {$x - $inner * 1.0}] [expr {$high_y - 0.3}] [expr {$corner_x + $inner * 0.5}] [expr {$high_y + 0.3}]
    rect metal2 [expr {$x - $res_width / 2.0 + 0.02}] [expr {$high_y - 0.3}] [expr {$x + $res_width / 2.0 - 0.02}] [expr {$high_y + 0.3}]
    set result [list $corner_x $high_y $gate_x $return_x]
    if {$extra_return} { lappend result $extra_x $extra_top }
    return $result
}

# Draw the series arm between the corners of the two legs: the bridge switch, and
# above it the series rppd with its held switch
proc overlap_x {first second} {
    return [list [expr {max([lindex $first 0], [lindex $second 0])}] [expr {min([lindex $first 1], [lindex $second 1])}]]
}

proc pi_series {section x left right extra} {
    global switch_y
    upvar #0 $section pi
    set name [string range $section 2 end]
    lassign $pi(bridge_switch) bridge_width bridge_fingers
    lassign $pi(held_switch) held_width held_fingers
    lassign $pi(series_res) res_width res_length
    lassign $left left_x left_top
    lassign $right right_x right_top

    # Place the bridge switch, left node on its drains, right node on its sources
    mos XMS$name sg13_lv_nmos $x $switch_y $bridge_width $bridge_fingers 0 $::bridge_cover 0
    lassign $::mos_geometry(XMS$name) mx my finger
    lassign [split_bars XMS$name] dx1 dy1 dx2 dy2 sx1 sy1 sx2 sy2
    rect metal2 [expr {$left_x - 0.5}] $dy1 [expr {$left_x + 0.5}] $left_top
    rect metal2 [expr {$left_x - 0.5}] $dy1 $dx1 $dy2

    # Stack the series rppd on the drain bar
    set res_y [expr {$my + $finger / 2.0 + 1.75 + $res_length / 2.0 + 0.28}]
    resistor XRS$name $x $res_y $res_width $res_length
    set res_span [list [expr {$x - $res_width / 2.0 + 0.02}] [expr {$x + $res_width / 2.0 - 0.02}]]
    lassign [overlap_x [list $dx1 $dx2] $res_span] x1 x2
    lassign [res_end XRS$name -1] _ low_y
    rect metal2 $x1 $dy1 $x2 $low_y
    lassign [res_end XRS$name 1] _ high_y

    # Raise the rppd's end to its arm pin, left of the centre
    # The arm's inductor sits outside the core between the two arm pins.
    set arm_y [expr {$high_y + 1.2}]
    set rppd_pin_x [expr {$x - 1.85}]
    rect metal2 [expr {$rppd_pin_x - 1.0}] $high_y [expr {$rppd_pin_x + 1.0}] $arm_y
    riser $rppd_pin_x $arm_y

    # Stack the held switch above, its drains to the right node
    set held_finger [format %.2f [expr {double($held_width) / $held_fingers}]]
    set held_y [expr {$arm_y + 2.85 + $held_finger / 2.0}]
    mos XMA$name sg13_lv_nmos $x $held_y $held_width $held_fingers 0 $::contact_cover 0
    lassign [split_bars XMA$name] bx1 by1 bx2 by2 ax1 ay1 ax2 ay2
    rect metal2 $bx2 $by1 [expr {$right_x + 0.5}] $by2

    # Raise the held switch's sources to the other arm pin, right of the centre
    set switch_pin_x [expr {$x + 1.85}]
    set source_y [expr {($ay1 + $ay2) / 2.0}]
    rect metal2 $ax2 $ay1 [expr {$switch_pin_x + 1.0}] $ay2
    riser $switch_pin_x $source_y
    global islands
    lappend islands [list M${name}A $rppd_pin_x [expr {$arm_y - 1.0}] 1.0 [expr {$arm_y + 1.0}]]
    lappend islands [list M${name}B $switch_pin_x [expr {$source_y - 1.0}] 1.0 [expr {max($source_y + 1.0, $by2)}]]
    set top [expr {max($right_top, $by2)}]
    rect metal2 [expr {$right_x - 0.5}] $sy1 [expr {$right_x + 0.5}] $top
    rect metal2 $sx2 $sy1 [expr {$right_x + 0.5}] $sy2

    # Join the inner line node's DC return
    if {[llength $extra]} {
        lassign $extra extra_x extra_top
        wire metal2 $extra_x $extra_top $extra_x [expr {$extra_x > $x ? $sy2 : $dy2}] 0.6
    }

    # Take both gates left and tie the substrate under the bridge switch
    lassign [mos_edges XMS$name] x1 x2
    set bridge_gate [expr {$x1 - 0.7}]
    gate_wire $bridge_gate [gate_out XMS$name $bridge_gate]
    set held_gate [expr {$bridge_gate - 1.4}]
    gate_wire $held_gate [gate_out XMA$name $held_gate]
    set tap_y [expr {$my - $finger / 2.0 - 2.1}]
    ground_tap $x $tap_y
    ground_strap [expr {$x - 0.75}] [expr {$x + 0.75}] $tap_y
    return [list $bridge_gate $held_gate]
}

# 8 dB pi section
set left [pi_leg pi8 IN $pi8_leg_x -1 0]
set right [pi_leg pi8 T8 [expr {$pi8_leg_x + 2 * $pi8_pitch}] 1 1]
set series_gates [pi_series pi8 [expr {$pi8_leg_x + $pi8_pitch}] [lrange $left 0 1] [lrange $right 0 1] [lrange $right 4 5]]
array set gate_x [list XRGH8A [lindex $left 2] XRGH8B [lindex $right 2] XRGS8 [lindex $series_gates 0] XRGA8 [lindex $series_gates 1]]

# 16 dB pi section
set left [pi_leg pi16 T16 $pi16_leg_x -1 1]
set right [pi_leg pi16 OUT [expr {$pi16_leg_x + 2 * $pi16_pitch}] 1 0]
set series_gates [pi_series pi16 [expr {$pi16_leg_x + $pi16_pitch}] [lrange $left 0 1] [lrange $right 0 1] [lrange $left 4 5]]
array set gate_x [list XRGH16A [lindex $left 2] XRGH16B [lindex $right 2] XRGS16 [lindex $series_gates 0] XRGA16 [lindex $series_gates 1]]

puts "kvga_att_core: placing the line legs and the replica"

# Draw a line leg: tap and ground strap on the outward side, gate wire at gate_x
proc line_leg {name x width fingers outward gate_x strap_top} {
    global switch_y contact_cover mos_geometry
    mos XM$name sg13_lv_nmos $x $switch_y $width $fingers 0 $contact_cover 0
    lassign [split_bars XM$name] dx1 dy1 dx2 dy2 sx1 sy1 sx2 sy2
    if {$outward > 0} {
        set tap_x [expr {$sx2 + 1.1}]
        rect metal2 $sx2 $sy1 [expr {$tap_x + 0.4}] $sy2
        ground_strap [expr {$tap_x - 0.4}] [expr {$tap_x + 1.6}] $strap_top
    } else {
        set tap_x [expr {$sx1 - 1.1}]
        rect metal2 [expr {$tap_x - 0.4}] $sy1 $sx1 $sy2
        ground_strap [expr {$tap_x - 1.6}] [expr {$tap_x + 0.4}] $strap_top
    }
    ground_tap $tap_x [expr {($sy1 + $sy2) / 2.0}]
    gate_wire $gate_x [gate_out XM$name $gate_x]

    # Spread the sources onto a pad, with via arrays down to the plane
    # The pad stops at the tap, because a neighbour's gate wire may pass beyond the strap.
    if {$outward > 0} {
        stack_rect 2 5 $sx1 $::pad_y [expr {$tap_x + 0.4}] $sy2
    } else {
        stack_rect 2 5 [expr {$tap_x - 0.4}] $::pad_y $sx2 $sy2
    }
    return [list $dx1 $dy1 $dx2 $dy2 $tap_x]
}

# Reach a node's capacitor plate from a ground strap beside it
proc plate_jog {x strap_x cap_y} {
    rect metal4 $strap_x [expr {$cap_y - 0.5}] $x [expr {$cap_y + 0.5}]
}

# Draw each node's legs under its capacitor, and ground a bare node's capacitor on the plane
# A lone leg has its gate on the left and its tap on the right. Two legs sit either
# side of the riser with both gates between them and the taps outside.
set gate_gap 1.5
set finger [expr {double([lindex $replica 0]) / [lindex $replica 1]}]
set riser_y [expr {$switch_y + $finger / 2.0 + 1.7}]
foreach node {N1 N2 N3 N4 N5} x $line_x {
    set cap_y [expr {$riser_y + 1.8 + $line_cap($node) / 2.0 + 0.6}]
    set node_legs $legs($node)
    if {[llength $node_legs] == 0} {
        island $node $x $cap_y $line_cap($node) 1
        continue
    }
    if {[llength $node_legs] == 1} {
        lassign [lindex $node_legs 0] name width fingers bus
        set gate_x(XRG$name) [expr {$x - 3.0}]
        set gate_bus(XRG$name) $bus
        lassign [line_leg $name $x $width $fingers 1 [expr {$x - 3.0}] $cap_y] dx1 dy1 dx2 dy2 tap_x
        rect metal2 $dx1 $dy1 $dx2 $riser_y
        plate_jog $x [expr {$tap_x + 1.6}] $cap_y
    } else {
        set drain_x {}
        foreach leg $node_legs side {-1 1} {
            lassign $leg name width fingers bus
            set half [expr {$fingers * ($switch_length + 0.38) / 2.0 + 0.13}]
            set gate [expr {$x + $side * 0.7}]
            set gate_x(XRG$name) $gate
            set gate_bus(XRG$name) $bus
            lassign [line_leg $name [expr {$x + $side * ($gate_gap + $half)}] $width $fingers $side $gate $cap_y] \
                dx1 dy1 dx2 dy2 tap_x
            lappend drain_x $dx1 $dx2
            plate_jog $x [expr {$tap_x + $side * 1.6}] $cap_y
        }
        set drain_x [lsort -real $drain_x]
        rect metal2 [lindex $drain_x 0] $dy1 [lindex $drain_x end] $dy2
        rect metal2 [expr {$x - 1.0}] $dy1 [expr {$x + 1.0}] $riser_y
    }
    riser $x $riser_y
    island $node $x $riser_y $line_cap($node)
}

# Draw the replica under N4, which carries no leg, as the legs are drawn
set replica_x [lindex $line_x 3]
mos XMREP sg13_lv_nmos $replica_x $switch_y {*}$replica 0 $contact_cover 0
lassign $mos_geometry(XMREP) mx my finger
lassign [split_bars XMREP] dx1 dy1 dx2 dy2 sx1 sy1 sx2 sy2
set replica_gate_x [expr {$replica_x - 3.9}]
set bar_y [gate_out XMREP $replica_gate_x]

# Take the drain to two wires: the feed through its own rppd, and REP to sense
# The feed's rppd keeps the two wires separate nets, so they meet at the drain only.
set replica_feed_x [expr {$replica_x + 4.1}]
set replica_drain_x [expr {$replica_x + 5.3}]
set drain_y [expr {($dy1 + $dy2) / 2.0}]
rect metal2 $dx2 $dy1 [expr {$replica_drain_x + 0.5}] $dy2
stack 2 3 $replica_feed_x $drain_y
stack_rect 2 3 [expr {$replica_drain_x - 0.5}] $dy1 [expr {$replica_drain_x + 0.5}] $dy2
set feed_res_y 50.0
resistor XRREPF $replica_feed_x $feed_res_y {*}$replica_feed
lassign [res_end XRREPF 1 3] _ feed_top
lassign [res_end XRREPF -1 3] _ feed_bottom
wire metal3 $replica_feed_x $drain_y $replica_feed_x $feed_top 0.3
wire metal3 $replica_feed_x $feed_bottom $replica_feed_x 0.0 0.3
wire metal3 $replica_drain_x $drain_y $replica_drain_x 0.0 1.0

# Spread the source onto its own pad and raise it to a TopMetal2 pin on the RF edge
set source_x1 [expr {$replica_gate_x + 0.45}]
set source_x2 [expr {$replica_feed_x - 0.4}]
set source_top [expr {$plane_y - 0.6}]
set source_bottom [expr {$feed_res_y + 3.0}]
stack_rect 2 3 $source_x1 $source_bottom $source_x2 $sy2
stack_rect 3 7 $source_x1 $source_bottom $source_x2 $source_top
set source_wire_x [expr {$replica_x + 3.5}]

puts "kvga_att_core: placing the gate resistors and the substrate tie"

# Place the gate resistors under their gate wires, bottom ends on the bit buses
array set gate_bus {XRGS8 OFF3 XRGH8A ON3 XRGH8B ON3 XRGA8 VG XRGS16 OFF4 XRGH16A ON4 XRGH16B ON4 XRGA16 VG}
array set bus_taps {}
foreach name [lsort [array names gate_bus]] {
    set x $gate_x($name)
    resistor $name $x $gate_res_y {*}$gate_res
    res_end $name 1 3
    lassign [res_end $name -1 3] _ low_y
    set y $bus_y($gate_bus($name))
    wire metal3 $x $low_y $x $y 0.3
    stack 2 3 $x $y
    lappend bus_taps($gate_bus($name)) $x
}

# Draw the substrate tie across the core
set core_width [expr {$pi16_leg_x + 2 * $pi16_pitch + [lindex $pi16(tail_cap) 0] / 2.0 + 2.6}]
rect metal1 0.3 [expr {$tie_y - 0.5}] [expr {$core_width - 0.3}] [expr {$tie_y + 0.5}]
rect psd 0.4 [expr {$tie_y - 0.4}] [expr {$core_width - 0.4}] [expr {$tie_y + 0.4}]
rect psc 0.6 [expr {$tie_y - 0.2}] [expr {$core_width - 0.6}] [expr {$tie_y + 0.2}]
set crossings [concat $gate_wires $replica_gate_x $replica_feed_x \
    [expr {$replica_drain_x - 0.35}] $replica_drain_x [expr {$replica_drain_x + 0.35}]]
proc clear_of {x wires distance} {
    foreach wire_x $wires { if {abs($wire_x - $x) < $distance} { return 0 } }
    return 1
}

# Land each ground strap where no gate wire crosses the tie, then fill the gaps
set tie_points {}
foreach strap $straps {
    lassign $strap x1 _ x2
    set center [expr {($x1 + $x2) / 2.0}]
    for {set step 0} {$step < 40} {incr step} {
        set x [expr {$center + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        if {$x > $x1 + 0.3 && $x < $x2 - 0.3 && [clear_of $x $crossings 0.9]} {
            stack 1 4 $x $tie_y 0.4
            lappend tie_points $x
            break
        }
    }
    if {$step == 40} { error "no room to tie the ground strap at $x1" }
}
for {set x 0.8} {$x < $core_width - 0.5} {set x [expr {$x + 4.0}]} {
    if {[clear_of $x $crossings 1.2] && [clear_of $x $tie_points 1.5]} { stack 1 4 $x $tie_y 0.4 }
}

# Run the replica's gate and drain down to the driver rows
wire metal3 $replica_gate_x $bar_y $replica_gate_x 9.8 0.3
stack 2 3 $replica_gate_x 9.8

puts "kvga_att_core: placing the bit drivers"

# Draw the driver rails: ground with its tie, VG on Metal2, VDD with the well tie
set driver_end [expr {$driver_x + 13 * $driver_pitch + 5 * 0.6}]
rect metal1 0.3 1.0 $driver_end 2.0
rect psd 0.4 1.1 $driver_end 1.9
rect psc 0.6 1.3 [expr {$driver_end - 0.2}] 1.7
set rail_end [lindex [lsort -real [concat $replica_gate_x $bus_taps(VG)]] end]
rect metal2 0.3 9.4 [expr {$rail_end + 0.3}] 10.2
rect nwell 0.3 7.0 $driver_end 11.7
rect metal1 0.3 10.6 $driver_end 11.4
rect nsd 0.6 10.7 [expr {$driver_end - 0.3}] 11.3
rect nsc 0.8 10.85 [expr {$driver_end - 0.5}] 11.15

# Join the ground rail to the substrate tie at the left edge
stack 1 4 0.8 1.5 0.4
rect metal4 0.3 1.0 1.3 $tie_y

# Draw one inverter: nMOS on ground, pMOS on VDD or VG, gate wire between them
set rows {4.4 5.4 6.4}
set nmos_y 3.2
set pmos_y 8.2
proc inverter {name x supply input_row} {
    global nmos_y pmos_y rows driver_nmos driver_pmos switch_length
    place XN$name sg13_lv_nmos $x $nmos_y "" w $driver_nmos l $switch_length nf 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    place XP$name sg13_lv_pmos $x $pmos_y "" w $driver_pmos l $switch_length nf 1 topc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    set drain_x [expr {$x - 0.255}]
    set source_x [expr {$x + 0.255}]

    # Join the gates and pad the input
    wire metal1 $x [expr {$nmos_y + 0.25 + 0.14}] $x [expr {$pmos_y - 0.5 - 0.14}] 0.26
    set row [lindex $rows $input_row]
    wire metal1 $x $row [expr {$x + 0.9}] $row 0.26
    stack 1 3 [expr {$x + 0.7}] $row

    # Join the drains on Metal2
    wire metal1 $drain_x $nmos_y $drain_x [expr {$nmos_y - 0.7}] 0.26
    stack_rect 1 2 [expr {$drain_x - 0.13}] [expr {$nmos_y - 0.7}] [expr {$drain_x + 0.13}] [expr {$nmos_y - 0.4}]
    stack_rect 1 2 [expr {$drain_x - 0.13}] [expr {$pmos_y - 0.15}] [expr {$drain_x + 0.13}] [expr {$pmos_y + 0.15}]
    wire metal2 $drain_x [expr {$nmos_y - 0.7}] $drain_x $pmos_y 0.3

    # Take the sources to their rails
    wire metal1 $source_x [expr {$nmos_y - 0.18}] $source_x 1.5 0.26
    if {$supply eq "VDD"} {
        wire metal1 $source_x [expr {$pmos_y + 0.43}] $source_x 11.0 0.26
    } else {
        wire metal1 $source_x [expr {$pmos_y + 0.43}] $source_x 10.0 0.26
        stack 1 2 $source_x 9.8 0.15
    }
    return [list [expr {$x + 0.7}] $drain_x]
}

# Chain a driver stage on from the output at from_x, and tap its bus
proc drive_stage {name x kind from_x bus} {
    global rows pmos_y bus_y bus_taps
    lassign [inverter $name $x VG $kind] input output
    stack 2 3 $from_x [lindex $rows $kind] 0.15
    wire metal3 $from_x [lindex $rows $kind] $input [lindex $rows $kind] 0.3
    stack 2 3 $output $pmos_y 0.15
    wire metal3 $output $pmos_y $output $bus_y($bus) 0.3
    stack 2 3 $output $bus_y($bus)
    lappend bus_taps($bus) $output
    return $output
}

# Drive bits 0 to 4: on VDD, then on VG, and a third stage for the bridge switches
set x $driver_x
foreach bit {0 1 2 3 4} {
    lassign [inverter D$bit $x VDD 0] input_x first_x
    wire metal3 $input_x 0.0 $input_x [lindex $rows 0] 0.3
    pin A$bit metal3 $input_x 0.2 0.15
    set x [expr {$x + $driver_pitch}]
    set second_x [drive_stage G$bit $x 1 $first_x ON$bit]
    if {$bit >= 3} {
        set x [expr {$x + $driver_pitch}]
        drive_stage F$bit $x 2 $second_x OFF$bit
    }
    set x [expr {$x + $driver_pitch + 0.6}]
}

# Run the bit buses between their taps
foreach bus [array names bus_taps] {
    if {$bus eq "VG"} continue
    set taps [lsort -real $bus_taps($bus)]
    wire metal2 [expr {[lindex $taps 0] - 0.2}] $bus_y($bus) [expr {[lindex $taps end] + 0.2}] $bus_y($bus) 0.4
}

puts "kvga_att_core: drawing the ground plane and the ports"

# Set the top edge above the highest capacitor, with room for the ground pins
foreach entry $islands {
    lassign $entry node x bottom half top
    if {$top > $top_edge} { set top_edge $top }
}
set pin_bottom [expr {$top_edge + 0.9}]
set top_edge [expr {$pin_bottom + 5.0}]

# Paint Metal4 and Metal5 with a via array between them
set planes {}
proc plane {x1 y1 x2 y2} {
    lappend ::planes [list $x1 $y1 $x2 $y2]
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# Lay the plane under the line, outside columns at the pi legs and a band along the top
# The right column runs past the 16 dB section's outer gate wire to widen it.
set plane_right [expr {$core_width + 3.0}]
set pi8_right [expr {$pi8_leg_x + 2 * $pi8_pitch}]
set pi16_right [expr {$pi16_leg_x + 2 * $pi16_pitch}]
set tail_bottom [lindex [lsort -real [lmap plate $tail_plates {lindex $plate 1}]] 0]
set line_x1 [expr {$pi8_right + 1.3}]
set line_x2 [expr {$pi16_leg_x - 1.3}]
plane $line_x1 $plane_y $line_x2 $top_edge
plane $line_x1 $tail_bottom [expr {$line_x1 + 8.0}] $plane_y
plane [expr {$line_x2 - 8.0}] $tail_bottom $line_x2 $plane_y
plane 0.3 $tail_bottom [expr {$pi8_leg_x - 1.3}] $top_edge
plane [expr {$pi16_right + 1.3}] $tail_bottom $plane_right $top_edge
plane 0.3 [expr {$pin_bottom - 1.5}] $plane_right $top_edge

# Join a ground strap to a plane piece that it faces across less than 0.6 um of Metal4.
# Both are VSS, and a gap that narrow beside a line wider than 10 um breaks the kit's
# Metal4 space of 0.6 um over a run of more than 10 um, and of 0.24 um beside a line
# wider than 0.39 um over a run of more than 1 um.
foreach strap $straps {
    lassign $strap sx1 sy1 sx2 sy2
    foreach piece $planes {
        lassign $piece px1 py1 px2 py2
        set y1 [expr {max($sy1, $py1)}]
        set y2 [expr {min($sy2, $py2)}]
        if {$y2 > $y1} {
            if {$px1 > $sx2 && $px1 - $sx2 < 0.6} { rect metal4 $sx2 $y1 $px1 $y2 }
            if {$sx1 > $px2 && $sx1 - $px2 < 0.6} { rect metal4 $px2 $y1 $sx1 $y2 }
        }
        set x1 [expr {max($sx1, $px1)}]
        set x2 [expr {min($sx2, $px2)}]
        if {$x2 > $x1} {
            if {$py1 > $sy2 && $py1 - $sy2 < 0.6} { rect metal4 $x1 $sy2 $x2 $py1 }
            if {$sy1 > $py2 && $sy1 - $py2 < 0.6} { rect metal4 $x1 $py2 $x2 $sy1 }
        }
    }
}

# Clear the plane around every riser, then draw the riser again
# Inside the line the hole is wide at the sides and below, where the riser's own
# capacitance to the plane adds to the line node. Above it the capacitor's plate must
# stay whole. At the pi nodes a wide hole would cut the straps beside the riser.
foreach point $risers {
    lassign $point x y
    set side [expr {$x > $line_x1 + 2.5 && $x < $line_x2 - 2.5 ? 2.5 : 1.3}]
    box [snap [expr {$x - $side}]]um [snap [expr {$y - $side}]]um [snap [expr {$x + $side}]]um [snap [expr {$y + 1.3}]]um
    erase metal4
    erase metal5
    erase via3
    erase via4
    erase via5
    stack 2 6 $x $y 1.0
}

# Run the islands up to the top edge, each node's port on it, with the plane cleared
# beneath the line's islands above their capacitors. At the pi nodes the band along the
# top is the only ground between the pins, so it stays whole there.
set island_x {}
foreach entry $islands {
    lassign $entry node x bottom half top
    if {$x > $line_x1 && $x < $line_x2} {
        box [snap [expr {$x - 2.0}]]um [snap [expr {$top + 0.3}]]um [snap [expr {$x + 2.0}]]um [snap $top_edge]um
        erase metal4
        erase metal5
        erase via4
    }
    rect metal6 [expr {$x - $half}] $bottom [expr {$x + $half}] $top_edge
    pin $node metal6 $x [expr {$top_edge - 0.5}] 0.4
    lappend island_x $x
}

# Put a ground pin on TopMetal1 beside every island and at both ends
# Each pin pad keeps 2.5 um from the islands, more than TopMetal1's 1.64 um, to hold
# down the islands' capacitance.
set island_x [lsort -real $island_x]
set pads [list [list 0.3 [expr {[lindex $island_x 0] - 3.5}]]]
foreach left [lrange $island_x 0 end-1] right [lrange $island_x 1 end] {
    set x1 [expr {$left + 3.5}]
    set x2 [expr {$right - 3.5}]
    if {$x2 - $x1 > 14.0} {
        lappend pads [list $x1 [expr {$x1 + 6.0}]] [list [expr {$x2 - 6.0}] $x2]
    } elseif {$x2 - $x1 > 2.0} {
        lappend pads [list $x1 $x2]
    }
}
lappend pads [list [expr {[lindex $island_x end] + 3.5}] $plane_right]
foreach pad $pads {
    lassign $pad x1 x2
    stack_rect 5 6 $x1 $pin_bottom $x2 $top_edge
    pin VSS metal6 [expr {($x1 + $x2) / 2.0}] [expr {$top_edge - 0.5}] 0.4
}

# Label the other supplies at the left edge, the replica's drain at the bottom edge
# and its source on the RF edge
pin VDD metal1 0.8 11.0
pin VG metal2 0.8 9.8
pin REP metal3 $replica_drain_x 0.2 0.15
pin REPF metal3 $replica_feed_x 0.2 0.15
rect metal7 [expr {$source_wire_x - 3.0}] $source_bottom [expr {$source_wire_x + 2.5}] $top_edge
pin REPS metal7 $source_wire_x [expr {$top_edge - 1.0}] 0.4

puts "kvga_att_core: writing $out_dir/kvga_att_core.gds"
select top cell
gds write $out_dir/kvga_att_core.gds
quit -noprompt
