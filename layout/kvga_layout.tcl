# kvga layout procedures

# Snap to the 5 nm grid and paint
proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a vertical or horizontal wire of a given width
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set vias {via1 via2 via3 via4 via5 via6}

# Stack metals lo to hi with vias in a rectangle
# TopVia1 needs 0.42 um of TopMetal1 around it, so its cut sits 0.5 um inside, and
# TopVia2 sits 0.6 um inside for its 0.5 um enclosure.
proc stack_rect {lo hi x1 y1 x2 y2} {
    global metals vias
    for {set level $lo} {$level <= $hi} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 6} {
            set inset_x 0.6; set inset_y 0.6
        } elseif {$level == 5} {
            set inset_x 0.5; set inset_y 0.5
        } else {
            set inset_x [expr {min(0.1, ($x2 - $x1 - 0.2) / 2.0)}]
            set inset_y [expr {min(0.1, ($y2 - $y1 - 0.2) / 2.0)}]
        }
        rect [lindex $vias [expr {$level - 1}]] [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] \
            [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
    }
}

proc stack {lo hi x y {half 0.2}} {
    stack_rect $lo $hi [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Raise a signal node to TopMetal1, and note it for the ground plane's holes
set risers {}
proc riser {x y} {
    global risers
    stack 2 6 $x $y 1.0
    lappend risers [list $x $y]
}

# Tie the substrate up to Metal4
proc ground_tap {x y} {
    rect psd [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect psc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack 1 4 $x $y 0.4
}

# Place a generated device with its origin at x, y
proc place {name device x y orient args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    if {$orient eq ""} {
        getcell $def child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $def $orient child 0 0 parent [snap $x] [snap $y]
    }
    catch {identify $name}
    select clear
}

# Place a MOS with its fingers across x; mirror 1 puts the first drain on the right
# Without its upper gate contact the generator centres the device 0.095 um higher.
# The drawing script sets switch_length, the gate length of every MOS.
array set mos_geometry {}
proc mos {name device x y width fingers {mirror 0} {cover 100} {upper 1}} {
    global mos_geometry switch_length
    set finger [format %.2f [expr {double($width) / $fingers}]]
    place $name $device $x $y [expr {$mirror ? "h" : ""}] w $finger l $switch_length nf $fingers \
        conn_gates 1 diffcov $cover topc $upper viasrc 0 viadrn 0 viagate 0 doports 0
    set edge [expr {min($finger / 2.0 - 0.07, $cover / 200.0 * $finger - 0.03)}]
    set center [expr {$upper ? $y : $y + 0.095}]
    set mos_geometry($name) [list $x $center $finger $fingers $mirror [expr {$switch_length + 0.38}] $edge]
}

proc column_x {name column} {
    global mos_geometry
    lassign $mos_geometry($name) x y finger fingers mirror pitch
    set offset [expr {($column - $fingers / 2.0) * $pitch}]
    return [expr {$mirror ? $x - $offset : $x + $offset}]
}

proc mos_edges {name} {
    global mos_geometry
    lassign $mos_geometry($name) x y finger fingers mirror pitch
    set half [expr {$fingers * $pitch / 2.0 + 0.13}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# Take drains up past the diffusion to a bar above, and sources down past the gate
# contacts to a bar below, so that the two nodes never run side by side. Needs a
# device drawn without its upper gate contact. Returns both bars.
proc split_bars {name} {
    global mos_geometry
    lassign $mos_geometry($name) x y finger fingers mirror pitch edge
    set top [expr {$y + $finger / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]
    lassign [mos_edges $name] x1 x2
    rect metal2 $x1 [expr {$top + 0.35}] $x2 [expr {$top + 1.15}]
    rect metal2 $x1 [expr {$bottom - 1.25}] $x2 [expr {$bottom - 0.45}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set cx [column_x $name $column]
        if {$column % 2 == 0} {
            rect metal1 [expr {$cx - 0.13}] [expr {$y + $edge - 0.1}] [expr {$cx + 0.13}] [expr {$top + 0.85}]
            rect via1 [expr {$cx - 0.1}] [expr {$top + 0.45}] [expr {$cx + 0.1}] [expr {$top + 0.75}]
        } else {
            rect via1 [expr {$cx - 0.1}] [expr {$y - $edge + 0.1}] [expr {$cx + 0.1}] [expr {$y + $edge - 0.1}]
            rect metal2 [expr {$cx - 0.13}] [expr {$bottom - 0.5}] [expr {$cx + 0.13}] [expr {$y + $edge - 0.05}]
        }
    }
    return [list $x1 [expr {$top + 0.35}] $x2 [expr {$top + 1.15}] $x1 [expr {$bottom - 1.25}] $x2 [expr {$bottom - 0.45}]]
}

# Carry the lower gate bar out to a Metal3 gate wire at gate_x; returns the bar's y
proc gate_out {name gate_x} {
    global mos_geometry
    lassign $mos_geometry($name) x y finger fingers mirror pitch
    set bar_y [expr {$y - $finger / 2.0 - 0.22}]
    lassign [mos_edges $name] x1 x2
    set near [expr {$gate_x < $x ? $x1 + 0.3 : $x2 - 0.3}]
    wire metal1 $gate_x $bar_y $near $bar_y 0.2
    stack 1 3 $gate_x $bar_y
    return $bar_y
}

# Place an rppd along y
# An end is a Metal1 pad outward from its contact row, stacked up to metal top.
array set res_geometry {}
proc resistor {name x y width length} {
    global res_geometry
    place $name rppd $x $y "" w $width l $length bar 0 guard 0 vias 0 doports 0
    set res_geometry($name) [list $x $y $width $length]
}

proc res_end {name side {top 2}} {
    global res_geometry
    lassign $res_geometry($name) x y width length
    set contact [expr {$side * ($length / 2.0 + 0.28)}]
    set inner [expr {$contact - $side * 0.08}]
    set outer [expr {$contact + $side * 0.5}]
    set across [expr {$width / 2.0 - 0.02}]
    rect metal1 [expr {$x - $across}] [expr {$y + $inner}] [expr {$x + $across}] [expr {$y + $outer}]
    set center [expr {$y + ($contact + $outer) / 2.0}]
    if {$top > 1} {
        stack_rect 1 $top [expr {$x - $across}] [expr {$center - 0.2}] [expr {$x + $across}] [expr {$center + 0.2}]
    }
    return [list $x $center]
}

# Place a MIM capacitor, its Metal5 plate on a Metal4 ground pad
# A size of two values is width (x) by length (y). Returns the pad's half width.
proc capacitor {name x y size} {
    lassign [concat $size $size] width length
    place $name cap_cmim $x $y "" w $width l $length doports 0
    set plate [expr {$width / 2.0 + 0.6}]
    set plate_y [expr {$length / 2.0 + 0.6}]
    rect metal4 [expr {$x - $plate}] [expr {$y - $plate_y}] [expr {$x + $plate}] [expr {$y + $plate_y}]
    rect via4 [expr {$x - $plate + 0.3}] [expr {$y - $plate_y + 0.3}] [expr {$x + $plate - 0.3}] [expr {$y + $plate_y - 0.3}]
    set top [expr {$width / 2.0 - 0.2}]
    set top_y [expr {$length / 2.0 - 0.2}]
    rect metal6 [expr {$x - $top}] [expr {$y - $top_y}] [expr {$x + $top}] [expr {$y + $top_y}]
    return $plate
}

# Label a port on a layer at a point
proc pin {name layer x y {half 0.2}} {
    box [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}
