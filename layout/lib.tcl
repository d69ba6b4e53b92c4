# Drawing procedures that every layout script of the IP sources: rectangles, vias and via stacks,
# guard rings and their taps, the kit's generated devices placed by their centre, a row of unit
# devices with dummies (and a band: a row between its buses), a lone device or resistor strip led
# out to the buses, and the m3 trunk a net that each script's m2 buses start from, or buses that
# span only their own vias. No routing: every wire is written in the script where it runs.
#
# Sizes are in um. A script sets, before it sources this file:
#   top    the cell it draws (cell_of goes back to it after generating a device)
#   nets   the nets that get an m3 trunk, left to right; trunk(net) is then set by trunks_at
#   x0     the left edge of the device bands, right of the trunks

# um to Magic's internal units (5 nm)
proc i {value} {
    return [expr {int(round($value * 200.0))}]i
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# one minimum via centred on x, y, with the kit's enclosures (via4 with its m4 and m5)
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] \
        [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    sky130::${kind}_draw
}

# vias from one layer up to another at x, y; every metal from the first to the last gets a pad of
# 0.5 um (li 0.3 um), which meets the minimum areas that a via's own enclosure does not
proc stack {x y from to} {
    set layers {li m1 m2 m3 m4}
    set vias {mcon via1 via2 via3}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    for {set k $low} {$k <= $high} {incr k} {
        set half [expr {$k == 0 ? 0.15 : 0.25}]
        rect [lindex $layers $k] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$k < $high} {
            via [lindex $vias $k] $x $y
        }
    }
}

# a guard ring whose contact centre lines run round x1, y1, x2, y2: kind p is a substrate tap ring,
# kind n an n-tap ring in its own n-well
proc ring {kind x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        suspendall
        tech unlock *
        pushbox
        sky130::guard_ring_draw nsc nsd
        popbox
        box grow c 0.42um
        paint nwell
        tech revert
        resumeall
    }
}

# guard ring tap, li to m2, its m1 kept narrow so that it clears a wide dummy strap by 0.28 um
proc tap {x y} {
    via mcon $x $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# the kit's generated cell for a device, made once for each set of parameters
proc cell_of {type params} {
    global cells top
    set key [list $type $params]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$type {*}$params]
        load $top
    }
    return $cells($key)
}

# half width and height of the guard ring centre line, or of a capacitor's plate
proc frame {type params} {
    lassign [cellname list property [cell_of $type $params] FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

# places a generated device with its frame centred on cx, cy
proc place {name type cx cy params {orient 0}} {
    set cell [cell_of $type $params]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$orient == 90} {
        lassign [list $height $width] width height
    }
    set llx [expr {int(round($cx * 200.0)) - $width / 2}]
    set lly [expr {int(round($cy * 200.0)) - $height / 2}]
    box values ${llx}i ${lly}i ${llx}i ${lly}i
    if {$orient == 0} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $name
}

# distance from a device's centre line to its gate contact row beyond the channel's end
proc gate_offset {type} {
    if {[string match *pfet* $type]} {
        return 0.32
    }
    return 0.275
}

proc mos {w l} {
    return [list w $w l $l nf 1 guard 1]
}

# a row of unit devices whose guard rings overlap, left ring side at x_left
# unit: {name gate left right}, or {name dummy net} for a dummy shorted on m1
# source and drain vias land on the buses in sd, gates on those in gates
proc row {type w l x_left yc units sd gates} {
    lassign [frame $type [mos $w $l]] half_width
    set strip [expr {$l / 2.0 + 0.145}]
    set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
    set cx [expr {$x_left + $half_width}]
    foreach unit $units {
        lassign $unit name gate left right
        place $name $type $cx $yc [mos $w $l]
        if {$gate eq "dummy"} {
            rect m1 [expr {$cx - $strip - 0.115}] [expr {$yc - $reach_gate - 0.115}] \
                [expr {$cx + $strip + 0.115}] [expr {$yc + $reach_gate + 0.115}]
            via via1 $cx [dict get $sd $left]
        } else {
            via via1 [expr {$cx - $strip}] [dict get $sd $left]
            via via1 [expr {$cx + $strip}] [dict get $sd $right]
            set y_bus [dict get $gates $gate]
            if {$y_bus > $yc} {
                set y_strip [expr {$yc + $reach_gate}]
            } else {
                set y_strip [expr {$yc - $reach_gate}]
            }
            rect m1 [expr {$cx - 0.15}] $y_strip [expr {$cx + 0.15}] $y_bus
            via via1 $cx $y_bus
        }
        set cx [expr {$cx + 2 * $half_width}]
    }
    return [expr {$cx - $half_width}]
}

# one row between a gate bus below its frames (none if low is empty) and one above, its source and drain
# buses at offsets from the row centre, the ring tapped on its own net; returns the row end and the band top
proc band {type w l y ring units offsets low high} {
    global x0
    set half_height [lindex [frame $type [mos $w $l]] 1]
    set gates [dict create]
    if {$low ne ""} {
        set y [expr {$y + 0.5}]
        dict set gates $low $y
    }
    set yc [expr {$y + 1.0 + $half_height}]
    set y_high [expr {$yc + $half_height + 1.0}]
    dict set gates $high $y_high
    set sd [dict create]
    dict for {net offset} $offsets {
        dict set sd $net [expr {$yc + $offset}]
    }
    tap $x0 [dict get $sd $ring]
    set x [row $type $w $l $x0 $yc $units $sd $gates]
    foreach buses [list $sd $gates] {
        dict for {net y_bus} $buses {
            bus $net $y_bus [expr {$x + 0.5}]
        }
    }
    return [list $x [expr {$y_high + 1.5}]]
}

# one device with its strips led out to its ring sides at yc, the left one to the trunks, the right one
# round below the ring, and its gate above the ring
proc single {name type w l x_left y left gate right ring} {
    lassign [frame $type [mos $w $l]] half_width half_height
    set strip [expr {$l / 2.0 + 0.145}]
    set y_right [expr {$y + 0.5}]
    set yc [expr {$y_right + 1.2 + $half_height}]
    set y_gate [expr {$yc + $half_height + 1.0}]
    set cx [expr {$x_left + $half_width}]
    place $name $type $cx $yc [mos $w $l]

    rect m1 $x_left [expr {$yc - 0.115}] [expr {$cx - $strip}] [expr {$yc + 0.115}]
    via via1 $x_left $yc
    bus $left $yc [expr {$x_left + 0.2}]

    set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
    rect m1 [expr {$cx - 0.15}] [expr {$yc + $reach_gate}] [expr {$cx + 0.15}] $y_gate
    via via1 $cx $y_gate
    bus $gate $y_gate [expr {$cx + 0.2}]

    # the unused lower gate contact of a short device is under the m1 area rule, so it is widened
    rect m1 [expr {$cx - 0.15}] [expr {$yc - $reach_gate - 0.33}] [expr {$cx + 0.15}] [expr {$yc - $reach_gate + 0.115}]

    set x_right [expr {$cx + $half_width}]
    set x_turn [expr {$x_right + 1.0}]
    rect m1 [expr {$cx + $strip}] [expr {$yc - 0.115}] $x_right [expr {$yc + 0.115}]
    via via1 $x_right $yc
    rect m2 $x_right [expr {$yc - 0.2}] [expr {$x_turn + 0.2}] [expr {$yc + 0.2}]
    rect m2 [expr {$x_turn - 0.2}] $y_right [expr {$x_turn + 0.2}] [expr {$yc + 0.2}]
    bus $right $y_right [expr {$x_turn + 0.2}]

    if {$ring eq $left} {
        via mcon $x_left $yc
    } else {
        set y_ring [expr {$yc - $half_height}]
        tap $x_left $y_ring
        bus $ring $y_ring [expr {$x_left + 0.2}]
    }
    return [expr {$y_gate + 0.5}]
}

# a resistor strip laid along x above y, its left end on left at the strip's height and its right
# end led round below to right; the ring is tapped beside the left end when that is on ring
proc strip {name type l y left right ring} {
    global x0
    lassign [frame $type [list l $l]] half_height half_width
    set y_right [expr {$y + 0.5}]
    set yc [expr {$y_right + 1.2 + $half_height}]
    set cx [expr {$x0 + $half_width}]
    place $name $type $cx $yc [list l $l] 90
    set end [expr {$l / 2.0 + 1.0}]
    via via1 [expr {$cx - $end}] $yc
    bus $left $yc [expr {$cx - $end + 0.2}]
    if {$ring eq $left} {
        tap $x0 $yc
    } else {
        set y_ring [expr {$yc - $half_height}]
        tap $x0 $y_ring
        bus $ring $y_ring [expr {$x0 + 0.2}]
    }
    set x_turn [expr {$cx + $half_width + 1.0}]
    via via1 [expr {$cx + $end}] $yc
    rect m2 [expr {$cx + $end}] [expr {$yc - 0.2}] [expr {$x_turn + 0.2}] [expr {$yc + 0.2}]
    rect m2 [expr {$x_turn - 0.2}] $y_right [expr {$x_turn + 0.2}] [expr {$yc + 0.2}]
    bus $right $y_right [expr {$x_turn + 0.2}]
    return [expr {$yc + $half_height + 1.5}]
}

# one vertical m3 trunk a net, 1.6 um apart from x_left; returns the x where device bands may start
proc trunks_at {x_left} {
    global nets trunk
    foreach net $nets {
        set trunk($net) [expr {$x_left + 0.8 + 1.6 * [lsearch $nets $net]}]
    }
    return [expr {$x_left + 1.6 * [llength $nets] + 2.0}]
}

# m2 from the net's trunk to x_end
proc bus {net y x_end} {
    global trunk reach
    rect m2 [expr {$trunk($net) - 0.4}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    via via2 $trunk($net) $y
    lappend reach($net) $y
}

# the trunks, each from its lowest bus to its highest, the ports (in their order) labelled and made
# ports at their top ends
proc trunks {ports} {
    global nets trunk reach
    foreach net $nets {
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        rect m3 [expr {$trunk($net) - 0.4}] [expr {$low - 0.5}] [expr {$trunk($net) + 0.4}] [expr {$high + 0.5}]
        set index [lsearch $ports $net]
        if {$index >= 0} {
            box values [i [expr {$trunk($net) - 0.4}]] [i [expr {$high - 0.5}]] \
                [i [expr {$trunk($net) + 0.4}]] [i [expr {$high + 0.5}]]
            label $net c metal3
            port make [expr {$index + 1}]
        }
    }
}

# the first and last via on each bus height, so that every bus ends at its last device
proc reached {y x} {
    global far near
    set key [format %.3f $y]
    if {![info exists far($key)] || $far($key) < $x} {
        set far($key) $x
    }
    if {![info exists near($key)] || $near($key) > $x} {
        set near($key) $x
    }
}

# m2 buses at the heights in buses, from the net's trunk to the last via; a net without a trunk runs
# from its first via to its last, and a height with no via gets no bus
proc buses {buses} {
    global far near trunk
    dict for {net y} $buses {
        set key [format %.3f $y]
        if {![info exists far($key)]} {
            continue
        }
        if {[info exists trunk($net)]} {
            bus $net $y [expr {$far($key) + 0.4}]
        } else {
            rect m2 [expr {$near($key) - 0.4}] [expr {$y - 0.2}] [expr {$far($key) + 0.4}] [expr {$y + 0.2}]
        }
    }
}

# the tap and the row, with their vias reached
proc tap_on {x y} {
    tap $x $y
    reached $y $x
}

proc units {type w l x_left yc units sd gates} {
    lassign [frame $type [mos $w $l]] half_width
    set strip [expr {$l / 2.0 + 0.145}]
    set cx [expr {$x_left + $half_width}]
    foreach unit $units {
        lassign $unit name gate left right
        if {$gate eq "dummy"} {
            reached [dict get $sd $left] $cx
        } else {
            reached [dict get $sd $left] [expr {$cx - $strip}]
            reached [dict get $sd $right] [expr {$cx + $strip}]
            reached [dict get $gates $gate] $cx
        }
        set cx [expr {$cx + 2 * $half_width}]
    }
    return [row $type $w $l $x_left $yc $units $sd $gates]
}

# a lone device whose source and drain are led out sideways beyond its ring and then up or down in m1
# to the buses in buses, its gate straight up or down to its own bus; a side on the ring's net ties the ring
proc lone {name type w l cx yc left gate right ring buses} {
    lassign [frame $type [mos $w $l]] half_width
    set strip [expr {$l / 2.0 + 0.145}]
    place $name $type $cx $yc [mos $w $l]

    foreach side {-1 1} net [list $left $right] {
        set x_strip [expr {$cx + $side * $strip}]
        set x_ring [expr {$cx + $side * $half_width}]
        set x_lead [expr {$cx + $side * ($half_width + 0.6)}]
        set y_bus [dict get $buses $net]
        rect m1 $x_strip [expr {$yc - 0.115}] [expr {$x_lead + $side * 0.15}] [expr {$yc + 0.115}]
        rect m1 [expr {$x_lead - 0.15}] [expr {min($yc, $y_bus) - 0.115}] [expr {$x_lead + 0.15}] [expr {max($yc, $y_bus) + 0.115}]
        via via1 $x_lead $y_bus
        reached $y_bus $x_lead
        if {$net eq $ring} {
            via mcon $x_ring $yc
        }
    }

    set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
    set y_bus [dict get $buses $gate]
    set side [expr {$y_bus > $yc ? 1 : -1}]
    set y_used [expr {$yc + $side * $reach_gate}]
    rect m1 [expr {$cx - 0.15}] [expr {min($y_used, $y_bus)}] [expr {$cx + 0.15}] [expr {max($y_used, $y_bus)}]
    via via1 $cx $y_bus
    reached $y_bus $cx

    # the unused gate contact is under the m1 area rule, so it is widened
    set y_unused [expr {$yc - $side * $reach_gate}]
    rect m1 [expr {$cx - 0.15}] [expr {$y_unused - 0.115 - 0.215 * ($side > 0)}] \
        [expr {$cx + 0.15}] [expr {$y_unused + 0.115 + 0.215 * ($side < 0)}]
    return [expr {$cx + $half_width + 0.75}]
}

# a ring tied in m1 from x, y on its side to the bus at y_bus
proc tie {x y y_bus} {
    via mcon $x $y
    rect m1 [expr {$x - 0.15}] [expr {min($y, $y_bus) - 0.115}] [expr {$x + 0.15}] [expr {max($y, $y_bus) + 0.115}]
    via via1 $x $y_bus
    reached $y_bus $x
}
