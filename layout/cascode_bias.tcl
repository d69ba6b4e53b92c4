# sizes in um, as drawn in design/cascode_bias.sch
array set size {
    unit_w 40   unit_l 16
    sink_w 16   sink_l 8
    cas_w 8     cas_l 1
    mp4_w 30    mp4_l 2.2   mp4_nf 10
    mp5_w 25    mp5_l 1     mp5_nf 4
    mp6_w 8     mp6_l 4     mp6_nf 4
    mp3_w 10    mp3_l 16    mp3_nf 2
    c1_w 34     c1_l 18.65  c1_units 7  c1_contacts 40
}

# ports get an m3 trunk on the left, inner nets an m1 trunk just right of them. slew_on, low in
# operation, keeps slew_sense from cn, and rm's short trunk keeps bt3 from vpc_keep, whose trunk
# runs the full height on the capacitor's gate contacts
set top cascode_bias
set ports {vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc}
set nets $ports
set inner {slew_sense slew_on cn sm sp dn gn bp1 bp2 bp3 bt1 bt2 bt3 rm vpc_keep}
source layout/lib.tcl

# extra generator parameters for the rows that follow
rename mos mos_plain
set mos_extra {}
proc mos {w l} {
    global mos_extra
    return [concat [mos_plain $w $l] $mos_extra]
}
set x_inner [trunks_at 0.0]
foreach net $inner {
    set trunk($net) [expr {$x_inner + 0.8 * [lsearch $inner $net]}]
}
set x0 [expr {$x_inner + 0.8 * [llength $inner] + 1.8}]

# a bus of an inner net starts from its m1 trunk through via1
rename bus bus_m3
proc bus {net y x_end} {
    global inner trunk reach
    if {[lsearch $inner $net] < 0} {
        bus_m3 $net $y $x_end
        return
    }
    rect m2 [expr {$trunk($net) - 0.3}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
    via via1 $trunk($net) $y
    lappend reach($net) $y
}

proc inner_trunks {} {
    global inner trunk reach
    foreach net $inner {
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        rect m1 [expr {$trunk($net) - 0.2}] [expr {$low - 0.3}] [expr {$trunk($net) + 0.2}] [expr {$high + 0.3}]
    }
}

# m2 bus levels from y upwards, one a net; returns the dict and the y above the last
proc levels {y nets {pitch 0.9}} {
    set result [dict create]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $pitch}]
    }
    return [list $result [expr {$y - $pitch}]]
}

# one multi-finger device with its frame's left side at x_left: even strips on left, odd on right,
# the gate pads joined along the side of the gate bus; returns the frame's right side
proc fingers {name type w l nf x_left yc left gate right sd gates} {
    set params [list w $w l $l nf $nf guard 1]
    lassign [frame $type $params] half_width
    set cx [expr {$x_left + $half_width}]
    place $name $type $cx $yc $params
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        via via1 $x [dict get $sd [expr {$k % 2 ? $right : $left}]]
    }
    set y_bus [dict get $gates $gate]
    set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
    set y_pad [expr {$y_bus > $yc ? $yc + $reach_gate : $yc - $reach_gate}]
    set x_first [expr {$cx - ($nf / 2.0 - 0.5) * $pitch}]
    rect m1 [expr {$x_first - $l / 2.0 + 0.02}] [expr {$y_pad - 0.115}] [expr {2 * $cx - $x_first + $l / 2.0 - 0.02}] [expr {$y_pad + 0.115}]
    rect m1 [expr {$cx - 0.15}] $y_pad [expr {$cx + 0.15}] $y_bus
    via via1 $cx $y_bus
    return [expr {$cx + $half_width}]
}

# a band of rows and devices side by side, gate buses below and above, source and drain buses at
# offsets from the row centre; items are {gap row type w l ring units} or
# {gap fingers type w l nf ring name left gate right}, and a ring is tapped where a gap opens it.
# Each bus stops at the last device on its net, so that a line runs beside no other net further than
# it must.
proc group {y below offsets above items} {
    global x0
    set half_height 0
    foreach item $items {
        lassign $item gap kind type w l
        set params [expr {$kind eq "row" ? [mos $w $l] : [list w $w l $l nf [lindex $item 5] guard 1]}]
        set half_height [expr {max($half_height, [lindex [frame $type $params] 1])}]
    }
    lassign [levels [expr {$y + 0.5}] $below] gates y_low
    set yc [expr {$y_low + 1.0 + $half_height}]
    lassign [levels [expr {$yc + $half_height + 1.0}] $above] high y_high
    set gates [dict merge $gates $high]
    set sd [dict create]
    dict for {net offset} $offsets {
        dict set sd $net [expr {$yc + $offset}]
    }
    set sd_ends [dict create]
    set gate_ends [dict create]
    set x $x0
    foreach item $items {
        lassign $item gap kind type w l
        set x [expr {$x + $gap}]
        if {$kind eq "row"} {
            set ring [lindex $item 5]
            set sd_nets [list $ring]
            set gate_nets {}
            foreach unit [lindex $item 6] {
                lassign $unit name gate left right
                if {$gate eq "dummy"} {
                    lappend sd_nets $left
                } else {
                    lappend sd_nets $left $right
                    lappend gate_nets $gate
                }
            }
        } else {
            lassign [lrange $item 5 end] nf ring name left gate right
            set sd_nets [list $ring $left $right]
            set gate_nets [list $gate]
        }
        if {$gap > 0 || $x == $x0} {
            tap $x [dict get $sd $ring]
        }
        if {$kind eq "row"} {
            set x [row $type $w $l $x $yc [lindex $item 6] $sd $gates]
        } else {
            set x [fingers $name $type $w $l $nf $x $yc $left $gate $right $sd $gates]
        }
        foreach net $sd_nets {
            dict set sd_ends $net [expr {$x + 0.5}]
        }
        foreach net $gate_nets {
            dict set gate_ends $net [expr {$x + 0.5}]
        }
    }
    foreach buses [list $sd $gates] ends [list $sd_ends $gate_ends] {
        dict for {net y_bus} $buses {
            bus $net $y_bus [dict get $ends $net]
        }
    }
    return [list $x [expr {$y_high + 1.5}]]
}

proc extend {side net x} {
    global lone_ends
    if {![dict exists $lone_ends $side $net] || [dict get $lone_ends $side $net] < $x} {
        dict set lone_ends $side $net $x
    }
}

# a small device whose strips leave sideways at its centre and drop on m1 to buses below, its gate
# rising to a bus above and its ring tapped from below; returns the x of the next one
proc switch_device {name type w l x y_c left gate right ring below above} {
    global lone_ends
    lassign [frame $type [mos $w $l]] half_width half_height
    set cx [expr {$x + 0.6 + $half_width}]
    set strip [expr {$l / 2.0 + 0.145}]
    place $name $type $cx $y_c [mos $w $l]
    foreach net [list $left $right] side {-1 1} {
        set x_stub [expr {$cx + $side * ($half_width + 0.6)}]
        set y_bus [dict get $below $net]
        rect m1 [expr {$cx + $side * $strip}] [expr {$y_c - 0.115}] [expr {$x_stub - $side * 0.15}] [expr {$y_c + 0.115}]
        rect m1 [expr {$x_stub - 0.15}] $y_bus [expr {$x_stub + 0.15}] [expr {$y_c + 0.115}]
        via via1 $x_stub $y_bus
        extend below $net [expr {$x_stub + 0.3}]
    }
    set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
    set y_bus [dict get $above $gate]
    rect m1 [expr {$cx - 0.15}] [expr {$y_c + $reach_gate}] [expr {$cx + 0.15}] $y_bus
    via via1 $cx $y_bus
    extend above $gate [expr {$cx + 0.3}]
    set y_ring [expr {$y_c - $half_height}]
    set y_bus [dict get $below $ring]
    via mcon $cx $y_ring
    rect m1 [expr {$cx - 0.15}] $y_bus [expr {$cx + 0.15}] [expr {$y_ring + 0.15}]
    via via1 $cx $y_bus
    extend below $ring [expr {$cx + 0.3}]
    return [expr {$cx + $half_width + 1.4}]
}

load cascode_bias
set y 0.0

# switches, shunts and the slew path, nfets then pfets; gn lies between vss and the devices, away
# from vdd, vpm and vpc
set lone_ends [dict create]
lassign [levels [expr {$y + 0.5}] {vdd vpm vpc vpc_keep slew_on slew_sense bt3 bt2 bt1 bp3 bp2 bp1 cn vss gn}] below y_low
set y_c [expr {$y_low + 1.0 + 4.8}]
lassign [levels [expr {$y_c + 4.8 + 1.0}] {gn cn mix1 mix2 mix3 mix1_n mix2_n mix3_n enable_off enable_on slew_sense slew_on vpc}] above y_high
set x [expr {$x0 + 0.5}]
foreach device {
    {xmsk 8 8 slew_sense gn vss}
    {xmnd2 2 0.5 gn enable_off vss}
    {xmsb1 4 0.5 bp1 mix1_n gn}
    {xmdb1 1 0.5 bp1 mix1 vss}
    {xmst1 4 0.5 bt1 mix1 gn}
    {xmdt1 1 0.5 bt1 mix1_n vss}
    {xmsb2 4 0.5 bp2 mix2_n gn}
    {xmdb2 1 0.5 bp2 mix2 vss}
    {xmst2 4 0.5 bt2 mix2 gn}
    {xmdt2 1 0.5 bt2 mix2_n vss}
    {xmsb3 4 0.5 bp3 mix3_n gn}
    {xmdb3 1 0.5 bp3 mix3 vss}
    {xmst3 4 0.5 bt3 mix3 gn}
    {xmdt3 1 0.5 bt3 mix3_n vss}
    {xmnd3 1 0.5 cn enable_off vss}
    {xmn3 0.5 2 cn cn vss}
    {xmsin 0.42 0.5 slew_on slew_sense vss}
    {xmsl 0.42 2 vpc slew_on vss}
    {xmsw 4 0.5 vpc enable_on vpc_keep}
} {
    lassign $device name w l left gate right
    set x [switch_device $name sky130_fd_pr__nfet_01v8 $w $l $x $y_c $left $gate $right vss $below $above]
}
set x [expr {$x + 1.5}]
foreach device {
    {xmss 4 4 vdd vpc slew_sense}
    {xmsh 0.42 0.5 vdd enable_on slew_sense}
    {xmsip 0.42 0.5 vdd slew_sense slew_on}
    {xmpd3 2 0.5 vdd enable_on vpc}
    {xmpd2 4 0.5 vdd enable_on vpm}
} {
    lassign $device name w l left gate right
    set x [switch_device $name sky130_fd_pr__pfet_01v8 $w $l $x $y_c $left $gate $right vdd $below $above]
}
foreach side {below above} buses [list $below $above] {
    dict for {net y_bus} $buses {
        bus $net $y_bus [dict get $lone_ends $side $net]
    }
}
set y [expr {$y_high + 1.5}]

proc dummies {units left right net} {
    return [concat [list [list $left dummy $net]] $units [list [list $right dummy $net]]]
}

# one multi-finger device whose strips and gates each take their own net, so that several devices
# share one diffusion; a finger whose gate is the ring's net is a dummy, its gate tied to its outer strip
proc comb {name type w l x_left yc strips gates ring sd buses} {
    set nf [llength $gates]
    set params [list w $w l $l nf $nf guard 1]
    lassign [frame $type $params] half_width
    set cx [expr {$x_left + $half_width}]
    place $name $type $cx $yc $params
    set pitch [expr {$l + 0.29}]
    set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set y_bus [dict get $sd [lindex $strips $k]]
        via via1 $x $y_bus
        reached $y_bus $x
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        set gate [lindex $gates $k]
        if {$gate eq $ring} {
            set x_strip [expr {$cx + ($k < $nf / 2 ? $k : $k + 1) * $pitch - $nf / 2.0 * $pitch}]
            set y_pad [expr {$yc + $reach_gate}]
            rect m1 [expr {min($x, $x_strip) - 0.115}] [expr {$y_pad - 0.6}] [expr {max($x, $x_strip) + 0.115}] [expr {$y_pad + 0.115}]
            continue
        }
        set y_bus [dict get $buses $gate]
        set y_pad [expr {$y_bus > $yc ? $yc + $reach_gate : $yc - $reach_gate}]
        rect m1 [expr {$x - 0.15}] [expr {min($y_pad, $y_bus)}] [expr {$x + 0.15}] [expr {max($y_pad, $y_bus)}]
        via via1 $x $y_bus
        reached $y_bus $x
    }
    return [expr {$cx + $half_width}]
}

# diode and sinks, 64 fingers of 16/8 in four rows on one diffusion each, their drains in common
# centroid (a: mn4 into sm, d: mn1 into dn, p: mn6 into sp) and a dummy finger at each end. Fingers
# of 32 would leave the middle of the diffusion more than 15 um from the ring. Each pair of rows
# shares its middle ring, so their gates leave at the outer sides
set type sky130_fd_pr__nfet_01v8
set drains {a sm d dn p sp}
lassign [frame $type [list w $size(sink_w) l $size(sink_l) nf 18 guard 1]] half_width half_height
set y_low [expr {$y + 0.5}]
set yc [expr {$y_low + 1.0 + $half_height}]
foreach row {1 2 3 4} pattern {{a d a p p a d a} {p a d a a d a p} {p a d a a d a p} {a d a p p a d a}} {
    set strips {vss vss}
    foreach kind $pattern {
        lappend strips [dict get $drains $kind] vss
    }
    lappend strips vss
    set gates [concat vss [lrepeat 16 gn] vss]
    set sd [dict create vss [expr {$yc - 4.5}] dn [expr {$yc - 1.5}] sm [expr {$yc + 1.5}] sp [expr {$yc + 4.5}]]
    set y_gate [expr {$row % 2 ? $y_low : $yc + $half_height + 1.0}]
    tap_on $x0 [dict get $sd vss]
    set x [comb xmns_$row $type $size(sink_w) $size(sink_l) $x0 $yc $strips $gates vss $sd [dict create gn $y_gate]]
    buses $sd
    buses [dict create gn $y_gate]
    if {$row % 2} {
        set yc [expr {$yc + 2 * $half_height}]
    } else {
        set y_low [expr {$y_gate + 1.5}]
        set yc [expr {$y_low + 1.0 + $half_height}]
    }
}
set y [expr {$y_gate + 2.0}]

# cascodes, then mp3 on cn, the replica of the slice (mp4, mp5) and the vpc diode mp6; vss runs
# between the vpm and vpc buses and those of the gn side. cn's gate bus lies below the row, and
# mp3 comes first among the pfets, so that no cn bus runs beside vpm, vpc or vbp
set type sky130_fd_pr__nfet_01v8
lassign [group $y {cn} {rm -3.6 vdd -2.8 vpc -2.0 vpm -1.2 vss -0.4 sp 0.4 sm 1.2 dn 2.0 gn 2.8 cn 3.6} {vpm vpc vbp} [list \
    [list 0 fingers $type $size(cas_w) $size(cas_l) 4 vss xmn2 dn cn gn] \
    [list 0 fingers $type $size(cas_w) $size(cas_l) 8 vss xmn5 sm cn vpm] \
    [list 0 fingers $type $size(cas_w) $size(cas_l) 4 vss xmn7 sp cn vpc] \
    [list 2.0 fingers sky130_fd_pr__pfet_01v8_lvt $size(mp3_w) $size(mp3_l) $size(mp3_nf) vdd xmp3 vdd vbp cn] \
    [list 0 fingers sky130_fd_pr__pfet_01v8 $size(mp4_w) $size(mp4_l) $size(mp4_nf) vdd xmp4 vdd vpm rm] \
    [list 0 fingers sky130_fd_pr__pfet_01v8 $size(mp5_w) $size(mp5_l) $size(mp5_nf) vdd xmp5 rm vpc vpm] \
    [list 0 fingers sky130_fd_pr__pfet_01v8 $size(mp6_w) $size(mp6_l) $size(mp6_nf) vdd xmp6 vdd vpc vpc] \
]] x y

# unit copies of vbp (b) and vbt (t) in common centroid, b t b t b t b; mpb0 always feeds gn. Every
# drain leaves at the top of its strip, over the ring, to its own level above the row, so that no
# drain bus runs over the n-well, the source strips or the gates, which all follow vdd; the drain m1
# is cut to the top tenth of the strip for the same reason. Both gate buses lie below the row, so
# that vbt runs beside no drain level
set units {}
foreach name {xmpb0 xmpt1 xmpb1 xmpt2 xmpb2 xmpt3 xmpb3} drain {gn bt1 bp1 bt2 bp2 bt3 bp3} {
    set gate [expr {[string match xmpb* $name] ? "vbp" : "vbt"}]
    lappend units [list $name $gate $drain vdd]
}
set units [dummies $units xmpu_dummy_left xmpu_dummy_right vdd]
set mos_extra {viadrn -10}
set type sky130_fd_pr__pfet_01v8_lvt
set w $size(unit_w)
set l $size(unit_l)
lassign [frame $type [mos $w $l]] half_width half_height
set strip [expr {$l / 2.0 + 0.145}]
set reach_gate [expr {$w / 2.0 + [gate_offset $type]}]
set y_vbt [expr {$y + 0.5}]
set y_vbp [expr {$y_vbt + 0.9}]
set yc [expr {$y_vbp + 1.0 + $half_height}]
set y_vdd [expr {$yc + 9.0}]
lassign [levels [expr {$yc + $half_height + 1.2}] {gn bp1 bp2 bp3 bt1 bt2 bt3}] high y_high
set y_drain [expr {$yc + $w / 2.0 - 1.0}]
set y_out [expr {$yc + $half_height + 0.6}]
tap $x0 $y_vdd
set cx [expr {$x0 + $half_width}]
set ends [dict create vbp 0 vbt 0 vdd 0]
foreach unit $units {
    lassign $unit name gate drain source
    place $name $type $cx $yc [mos $w $l]
    if {$gate eq "dummy"} {
        rect m1 [expr {$cx - $strip - 0.115}] [expr {$yc - $reach_gate - 0.115}] \
            [expr {$cx + $strip + 0.115}] [expr {$yc + $reach_gate + 0.115}]
        via via1 $cx $y_vdd
    } else {
        via via1 [expr {$cx + $strip}] $y_vdd
        set x_drain [expr {$cx - $strip}]
        via via1 $x_drain $y_drain
        rect m2 [expr {$x_drain - 0.2}] [expr {$y_drain - 0.2}] [expr {$x_drain + 0.2}] [expr {$y_out + 0.2}]
        via via1 $x_drain $y_out
        set y_level [dict get $high $drain]
        rect m1 [expr {$x_drain - 0.15}] [expr {$y_out - 0.15}] [expr {$x_drain + 0.15}] [expr {$y_level + 0.15}]
        via via1 $x_drain $y_level
        dict set ends $drain [expr {$x_drain + 0.4}]
        if {$gate eq "vbp"} {
            set y_gate $y_vbp
            set y_pad [expr {$yc - $reach_gate}]
        } else {
            set y_gate $y_vbt
            set y_pad [expr {$yc - $reach_gate}]
        }
        rect m1 [expr {$cx - 0.15}] [expr {min($y_pad, $y_gate)}] [expr {$cx + 0.15}] [expr {max($y_pad, $y_gate)}]
        via via1 $cx $y_gate
        dict set ends $gate [expr {$cx + 0.5}]
    }
    dict set ends vdd [expr {$cx + $half_width + 0.5}]
    set cx [expr {$cx + 2 * $half_width}]
}
set mos_extra {}
bus vbp $y_vbp [dict get $ends vbp]
bus vbt $y_vbt [dict get $ends vbt]
bus vdd $y_vdd [dict get $ends vdd]
dict for {net y_level} $high {
    bus $net $y_level [dict get $ends $net]
}
set x [expr {$cx - $half_width}]
set y [expr {$y_high + 1.5}]

# vpc's capacitor, inverted lvt gates on vpc_keep over a channel and well on vdd, turned so that
# its units stack under the trunks. Their contacts stay in li, since the inner m1 trunks pass over
# them; vpc_keep's trunk lies on the right gate contacts and the ring meets vdd's trunk on the left.
# The channel contacts cover only the middle 40 % of each side, left of the inner trunks, so that
# a vss shield in li can lie under those trunks over the gate and the channel's ends alike
set type sky130_fd_pr__pfet_01v8_lvt
set params [list w $size(c1_w) l $size(c1_l) nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 diffcov $size(c1_contacts)]
lassign [frame $type $params] half_height half_width
set reach_gate [expr {$size(c1_w) / 2.0 + [gate_offset $type]}]
set cx [expr {$trunk(vpc_keep) - $reach_gate}]
set strip [expr {$size(c1_l) / 2.0 + 0.145}]
set cy $half_height
for {set unit 1} {$unit <= $size(c1_units)} {incr unit} {
    place xc1_$unit $type $cx $cy $params 90
    foreach side {-1 1} {
        set y_strip [expr {$cy + $side * $strip}]
        set y_ring [expr {$cy + $side * $half_height}]
        foreach dx {-4.0 0.0 4.0} {
            rect li [expr {$cx + $dx - 0.3}] [expr {min($y_strip, $y_ring) - 0.085}] \
                [expr {$cx + $dx + 0.3}] [expr {max($y_strip, $y_ring) + 0.085}]
        }
        set clear 1
        foreach y_bus $reach(vdd) {
            if {abs($y_bus - $y_ring) < 1.0} {
                set clear 0
            }
        }
        if {$clear} {
            stack $trunk(vdd) $y_ring li m3
            rect li [expr {$cx - $half_width - 0.085}] [expr {$y_ring - 0.15}] $trunk(vdd) [expr {$y_ring + 0.15}]
            lappend reach(vdd) $y_ring
        }
    }
    foreach dy {-8.0 -4.0 0.0 4.0 8.0} {
        via mcon $trunk(vpc_keep) [expr {$cy + $dy}]
    }

    # vss shield in li between the gate and the inner trunks, tied to vss's trunk in m1 at a
    # height that no vdd bus takes
    set x_right [expr {$trunk(vpc_keep) - 0.5}]
    set x_contacts [expr {$cx + $size(c1_w) * $size(c1_contacts) / 200.0 + 0.5}]
    rect li [expr {$x_inner - 1.4}] [expr {$cy - $strip + 0.4}] $x_right [expr {$cy + $strip - 0.4}]
    rect li $x_contacts [expr {$cy - $half_height + 0.5}] $x_right [expr {$cy + $half_height - 0.5}]
    foreach dy {0.0 0.5 -0.5 1.0 -1.0 1.5 -1.5 2.0 -2.0 2.5 -2.5 3.0 -3.0 3.5 -3.5 4.0 -4.0 4.5 -4.5 5.0 -5.0} {
        set y_tie [expr {$cy + $dy}]
        set clear 1
        foreach y_bus $reach(vdd) {
            if {abs($y_bus - $y_tie) < 0.8} {
                set clear 0
            }
        }
        if {$clear} {
            break
        }
    }
    via mcon [expr {$x_inner - 1.1}] $y_tie
    rect m1 $trunk(vss) [expr {$y_tie - 0.15}] [expr {$x_inner - 0.95}] [expr {$y_tie + 0.15}]
    stack $trunk(vss) $y_tie m1 m3
    lappend reach(vss) $y_tie
    lappend reach(vpc_keep) [expr {$cy - 8.5}] [expr {$cy + 8.5}]
    set cy [expr {$cy + 2 * $half_height}]
}


inner_trunks
trunks $ports

file mkdir build/gds
gds write build/gds/cascode_bias.gds
quit -noprompt
