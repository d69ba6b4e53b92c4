# sizes in um, as drawn in design/beta_multiplier.sch, error_amp.sch, startup.sch and cgm_core.spice
array set size {
    m3_w 160    m3_l 16
    ma3_w 40    ma3_l 16
    ma1_w 80    ma1_l 4
    ma5_w 4     ma5_l 8
    m1_w 8      m1_l 8
    mcn_w 14    mcn_l 14
    r_l 50.8
    msu1_w 0.42 msu1_l 15
    msu2_w 0.42 msu2_l 20
    msu3_w 0.42 msu3_l 0.5
    rsu_l 35
    msu4_w 2    msu4_l 0.5
    mpd1_w 4    mpd1_l 0.5
    mnd1_w 0.42 mnd1_l 4
    cc_w 20     cc_l 20     cc_units 12  cc_columns 3
}

# one vertical m3 trunk a net on the left, every device band to its right
set nets {vdd vss vbp vbp_loop vbn vreg va vt vr vsu limit pull vdd_startup vss_startup enable_on enable_off}
set ports {vdd vdd_startup vss vss_startup enable_on enable_off vbn vbp vbp_loop}
foreach net $nets {
    set trunk($net) [expr {0.8 + 1.6 * [lsearch $nets $net]}]
}
set x0 [expr {1.6 * [llength $nets] + 2.0}]

proc i {value} {
    return [expr {int(round($value * 200.0))}]i
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] \
        [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    sky130::${kind}_draw
}

# m2 from the net's trunk to x_end
proc bus {net y x_end} {
    global trunk reach
    rect m2 [expr {$trunk($net) - 0.4}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    via via2 $trunk($net) $y
    lappend reach($net) $y
}

# guard ring tap, li to m2, its m1 kept narrow so that it clears a wide dummy strap by 0.28 um
proc tap {x y} {
    via mcon $x $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc cell_of {type params} {
    global cells
    set key [list $type $params]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::$type {*}$params]
        load cgm_core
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

# compensation capacitor from its lower left corner, top plates on vbp and bottom plates on vdd
proc capacitor {x y} {
    global size trunk reach
    set w $size(cc_w)
    set l $size(cc_l)
    set per_column [expr {($size(cc_units) + $size(cc_columns) - 1) / $size(cc_columns)}]
    set pitch_x [expr {$w + 3.06}]
    set pitch_y [expr {$l + 1.6}]
    set y_vdd [expr {$y + 0.5}]
    set cy0 [expr {$y + 2.5 + $l / 2.0 + 0.2}]
    set y_vbp [expr {$cy0 + ($per_column - 1) * $pitch_y + $l / 2.0 + 1.7}]
    for {set unit 0} {$unit < $size(cc_units)} {incr unit} {
        set cx [expr {$x + $w / 2.0 + 0.2 + ($unit / $per_column) * $pitch_x}]
        set cy [expr {$cy0 + ($unit % $per_column) * $pitch_y}]
        place xcc[expr {$unit + 1}] sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $w l $l]
        rect m4 [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] $y_vbp
        set x_bottom [expr {$cx + $w / 2.0 + 1.16}]
        rect m4 $x_bottom $cy [expr {$x_bottom + 0.48}] [expr {$unit % $per_column ? $cy - $pitch_y : $y_vdd}]
    }
    rect m4 [expr {$trunk(vbp) - 0.5}] [expr {$y_vbp - 0.5}] [expr {$cx + 0.5}] [expr {$y_vbp + 0.5}]
    via via3 $trunk(vbp) $y_vbp
    lappend reach(vbp) $y_vbp
    rect m4 [expr {$trunk(vdd) - 0.5}] [expr {$y_vdd - 0.5}] [expr {$x_bottom + 0.48}] [expr {$y_vdd + 0.5}]
    via via3 $trunk(vdd) $y_vdd
    lappend reach(vdd) $y_vdd
    return [expr {$y_vbp + 1.5}]
}

load cgm_core
set y 0.0

# power-down shunts
set y [single xmnd1 sky130_fd_pr__nfet_01v8 $size(mnd1_w) $size(mnd1_l) $x0 $y vss enable_off vbn vss]
set y [expr {$y + 1.0}]
set y [single xmpd1 sky130_fd_pr__pfet_01v8 $size(mpd1_w) $size(mpd1_l) $x0 $y vdd enable_on vbp vdd]
set y [expr {$y + 1.0}]

# start-up, the enable switch under the pull-down
set y [single xmsu4 sky130_fd_pr__nfet_01v8 $size(msu4_w) $size(msu4_l) $x0 $y vss_startup enable_on pull vss]
set y [single xmsu3 sky130_fd_pr__nfet_01v8 $size(msu3_w) $size(msu3_l) $x0 $y limit vsu vbp vss]

# the pull's limit, its ring tapped on vss
set y [strip xrsu sky130_fd_pr__res_high_po_0p35 $size(rsu_l) $y pull limit vss]

set y [single xmsu1 sky130_fd_pr__nfet_01v8 $size(msu1_w) $size(msu1_l) $x0 $y vss_startup vbn vsu vss]
set y [expr {$y + 1.0}]
set y [single xmsu2 sky130_fd_pr__pfet_01v8 $size(msu2_w) $size(msu2_l) $x0 $y vdd_startup vbn vsu vdd_startup]
set y [expr {$y + 1.0}]

# resistor, its lower end and ring on vss
set y [strip xr1 sky130_fd_pr__res_high_po_1p41 $size(r_l) $y vss vr vss]

# M1 in the middle of the four M2 units, then the amplifier tail and the vbn capacitor
set half_height [lindex [frame sky130_fd_pr__nfet_01v8 [mos $size(mcn_w) $size(mcn_l)]] 1]
set y_vbn [expr {$y + 0.5}]
set yc [expr {$y_vbn + 1.0 + $half_height}]
set y_vreg [expr {$yc + $half_height + 1.0}]
set sd [dict create vreg [expr {$yc - 3.0}] vr [expr {$yc - 1.5}] vss $yc vt [expr {$yc + 1.5}] vbn [expr {$yc + 3.0}]]
set gates [dict create vbn $y_vbn vreg $y_vreg]
set x $x0
tap $x $yc
set x [row sky130_fd_pr__nfet_01v8 $size(m1_w) $size(m1_l) $x $yc {
    {xm1_dummy_left dummy vss}
    {xm2a vreg vr vreg}
    {xm2b vreg vr vreg}
    {xm1 vbn vss vbn}
    {xm2c vreg vreg vr}
    {xm2d vreg vreg vr}
    {xm1_dummy_right dummy vss}
} $sd $gates]
set x [expr {$x + 2.0}]
tap $x $yc
set x [row sky130_fd_pr__nfet_01v8 $size(ma5_w) $size(ma5_l) $x $yc {
    {xma5 vbn vss vt}
} $sd $gates]
set x [expr {$x + 2.0}]
tap $x $yc
set x [row sky130_fd_pr__nfet_01v8 $size(mcn_w) $size(mcn_l) $x $yc {
    {xmcn vbn vss vss}
} $sd $gates]
foreach net {vreg vr vss vt vbn} {
    bus $net [dict get $sd $net] [expr {$x + 0.5}]
}
bus vbn $y_vbn [expr {$x + 0.5}]
bus vreg $y_vreg [expr {$x + 0.5}]
set y [expr {$y_vreg + 1.5}]

# amplifier pair, two units each of half width in common centroid, the compensation capacitor beside it
lassign [band sky130_fd_pr__nfet_01v8_lvt [expr {$size(ma1_w) / 2.0}] $size(ma1_l) $y vss {
    {xma_dummy_left dummy vss}
    {xma1a vreg vt va}
    {xma2a vbn vt vbp}
    {xma2b vbn vbp vt}
    {xma1b vreg va vt}
    {xma_dummy_right dummy vss}
} {vss -2.25 vt -0.75 va 0.75 vbp 2.25} vbn vreg] x y_top
set y [expr {max($y_top, [capacitor [expr {$x + 5.0}] $y])}]

# amplifier load, two units each of half width in common centroid
lassign [band sky130_fd_pr__pfet_01v8_lvt [expr {$size(ma3_w) / 2.0}] $size(ma3_l) $y vdd {
    {xmal_dummy_left dummy vdd}
    {xma3a va vdd va}
    {xma4a va vdd vbp}
    {xma4b va vbp vdd}
    {xma3b va va vdd}
    {xmal_dummy_right dummy vdd}
} {vdd -1.5 va 0 vbp 1.5} {} va] x y

# M3 and M4, four units each of a quarter width, ABBA over BAAB
set w [expr {$size(m3_w) / 4.0}]
set half_height [lindex [frame sky130_fd_pr__pfet_01v8_lvt [mos $w $size(m3_l)]] 1]
set y_low [expr {$y + 0.5}]
set yc_low [expr {$y_low + 1.0 + $half_height}]
set yc_high [expr {$yc_low + 2 * $half_height}]
set y_high [expr {$yc_high + $half_height + 1.0}]
set gates [dict create vbp_loop $y_low]
foreach yc [list $yc_low $yc_high] units {
    {
        {xm34_dummy_low_left dummy vdd}
        {xm4a vbp_loop vdd vreg}
        {xm3a vbp_loop vdd vbn}
        {xm3b vbp_loop vbn vdd}
        {xm4b vbp_loop vreg vdd}
        {xm34_dummy_low_right dummy vdd}
    } {
        {xm34_dummy_high_left dummy vdd}
        {xm3c vbp_loop vdd vbn}
        {xm4c vbp_loop vdd vreg}
        {xm4d vbp_loop vreg vdd}
        {xm3d vbp_loop vbn vdd}
        {xm34_dummy_high_right dummy vdd}
    }
} {
    set sd [dict create vdd [expr {$yc - 1.5}] vbn $yc vreg [expr {$yc + 1.5}]]
    tap $x0 [dict get $sd vdd]
    set x [row sky130_fd_pr__pfet_01v8_lvt $w $size(m3_l) $x0 $yc $units $sd $gates]
    dict for {net y_bus} $sd {
        bus $net $y_bus [expr {$x + 0.5}]
    }
    set gates [dict create vbp_loop $y_high]
}
bus vbp_loop $y_low [expr {$x + 0.5}]
bus vbp_loop $y_high [expr {$x + 0.5}]

# trunks, with the ports labelled at their top ends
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

file mkdir build/gds
gds write build/gds/cgm_core.gds
quit -noprompt
