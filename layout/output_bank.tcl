# sizes in um, as drawn in design/output_slice.sch, range_driver.sch and output_bank.spice
set mirror {w 30 l 2.2 nf 10 guard 1}
set mirror_dummy {w 30 l 2.2 nf 1 guard 1}
# the drain strips of the cascodes carry m1 only round their vias, because m1 along the whole
# finger couples out to the gate and source of each slice, which sit at vdd in a switched slice
set cascode {w 25 l 1 nf 4 guard 1 viasrc 20 full_metal 0}
set strips {l 100 nx 16}

# one m3 trunk a net on the left; vpc, vdd and vpm last, over the bank's n-well
set top output_bank
set nets {vss out1 out2 out3 out4 range vpc vdd vpm}
set ports {vdd vss vpm vpc range out1 out2 out3 out4}
source layout/lib.tcl
set x0 [trunks_at 0.0]

# slices by row and column: every output once in each row and column, so out1 to out4 share the
# array's centre, and the four always-on slices (a) take the middle four places
set grid {{1 2 3 4} {3 4 1 2} {4 3 2 1} {2 1 4 3}}

proc m2 {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# x of source/drain strip k, and of gate finger k, of a device of nf fingers centred on cx
proc sd_x {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc finger_x {cx l nf k} {
    return [expr {$cx + ($k - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# places a device with gate contacts on one side only, by the centre of its diffusion; returns the
# frame's bottom and top
proc place_one_sided {name type w l xc yd side} {
    set both [list w $w l $l nf 1 guard 1]
    if {$side eq "top"} {
        set params [list w $w l $l nf 1 guard 1 botc 0]
        set sign 1
    } else {
        set params [list w $w l $l nf 1 guard 1 topc 0]
        set sign -1
    }
    set half_both [lindex [frame $type $both] 1]
    set half [lindex [frame $type $params] 1]
    set yc [expr {$yd + $sign * ($half_both - $half)}]
    place $name $type $xc $yc $params
    return [list [expr {$yc - $half}] [expr {$yc + $half}]]
}

load output_bank

# mirror and cascode array

lassign [frame sky130_fd_pr__pfet_01v8 $mirror] half_mirror half_row
set half_dummy [lindex [frame sky130_fd_pr__pfet_01v8 $mirror_dummy] 0]
set half_cascode [lindex [frame sky130_fd_pr__pfet_01v8 $cascode] 0]
set x_mirrors [expr {$x0 + 8 * $half_cascode}]
set x_end [expr {$x_mirrors + 4 * $half_dummy + 8 * $half_mirror}]
set y_top [expr {8 * $half_row}]

# track offsets from a row's centre
set offset_cg {12.4 11.4 10.4 9.4}
set offset_src {7.0 5.8 4.6 3.4}
# out tracks by row and column; out1 never takes -1.4, which runs beside the lower vdd track
set offset_out {{2.2 1.0 -0.2 -1.4} {2.2 1.0 -0.2 -1.4} {2.2 1.0 -1.4 -0.2} {2.2 1.0 -0.2 -1.4}}
set offset_vdd {8.2 -2.6}

# slice names, the always-on one of each output in the middle
set used [dict create]
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set output [lindex $grid $row $column]
        if {$row in {1 2} && $column in {1 2}} {
            set letter a
        } else {
            set letter [lindex {b c d} [dict size [dict filter $used value $output]]]
            dict set used $row.$column $output
        }
        set slice($row.$column) s$output$letter
    }
}

for {set row 0} {$row < 4} {incr row} {
    set yc [expr {(2 * $row + 1) * $half_row}]

    # cascodes
    for {set column 0} {$column < 4} {incr column} {
        set name $slice($row.$column)
        set output out[lindex $grid $row $column]
        set cx [expr {$x0 + (2 * $column + 1) * $half_cascode}]
        place x${name}_mp2 sky130_fd_pr__pfet_01v8 $cx $yc $cascode
        set y_src [expr {$yc + [lindex $offset_src $column]}]
        set y_out [expr {$yc + [lindex $offset_out $row $column]}]
        set y_cg [expr {$yc + [lindex $offset_cg $column]}]
        foreach k {0 2 4} {
            via via1 [sd_x $cx 1.0 4 $k] $y_src
        }
        foreach k {1 3} {
            via via1 [sd_x $cx 1.0 4 $k] $y_out
        }
        bus $output $y_out [expr {[sd_x $cx 1.0 4 3] + 0.2}]

        # gates joined along the upper contacts, then down between two strips to the cg track
        set y_gate [expr {$yc + 12.5 + 0.32}]
        rect m1 [expr {[finger_x $cx 1.0 4 0] - 0.48}] [expr {$y_gate - 0.115}] \
            [expr {[finger_x $cx 1.0 4 3] + 0.48}] [expr {$y_gate + 0.115}]
        set x_riser [finger_x $cx 1.0 4 0]
        rect m1 [expr {$x_riser - 0.15}] $y_cg [expr {$x_riser + 0.15}] $y_gate
        via via1 $x_riser $y_cg
        set cg_start($name) [expr {$x_riser - 0.2}]
        set cg_y($name) $y_cg
        set src_start($name) [expr {[sd_x $cx 1.0 4 0] - 0.2}]
    }

    # mirrors between a dummy at each end
    set cx [expr {$x_mirrors + $half_dummy}]
    set dummies [list $cx [expr {$x_end - $half_dummy}]]
    foreach cx $dummies side {left right} {
        place xmirror_dummy_${row}_$side sky130_fd_pr__pfet_01v8 $cx $yc $mirror_dummy
        rect m1 [expr {$cx - 1.36}] [expr {$yc - 15.435}] [expr {$cx + 1.36}] [expr {$yc + 15.435}]
        foreach offset $offset_vdd {
            via via1 $cx [expr {$yc + $offset}]
        }
    }
    for {set column 0} {$column < 4} {incr column} {
        set name $slice($row.$column)
        set cx [expr {$x_mirrors + 2 * $half_dummy + (2 * $column + 1) * $half_mirror}]
        place x${name}_mp1 sky130_fd_pr__pfet_01v8 $cx $yc $mirror
        set y_src [expr {$yc + [lindex $offset_src $column]}]
        for {set k 0} {$k <= 10} {incr k} {
            set x [sd_x $cx 2.2 10 $k]
            if {$k % 2} {
                via via1 $x $y_src
            } else {
                foreach offset $offset_vdd {
                    via via1 $x [expr {$yc + $offset}]
                }
            }
        }
        m2 $src_start($name) [expr {[sd_x $cx 2.2 10 9] + 0.2}] $y_src
    }

    # supply tracks, and the rings tapped where they cross them
    set sides [list]
    for {set k 0} {$k <= 4} {incr k} {
        lappend sides [expr {$x0 + 2 * $k * $half_cascode}]
    }
    lappend sides [expr {$x_mirrors + 2 * $half_dummy}]
    for {set k 1} {$k <= 4} {incr k} {
        lappend sides [expr {$x_mirrors + 2 * $half_dummy + 2 * $k * $half_mirror}]
    }
    lappend sides $x_end
    foreach offset $offset_vdd {
        set y [expr {$yc + $offset}]
        bus vdd $y [expr {$x_end + 0.2}]
        foreach x $sides {
            tap $x $y
        }
    }
}

# vpm: the mirror gate contacts of two facing rows share one m1 plate over the ring between them;
# the outer contacts of the first and last rows stay open, because a plate and bus there would give
# vpm fringe capacitance to the substrate beyond the n-well
set x_gate_first [expr {[finger_x [expr {$x_mirrors + 2 * $half_dummy + $half_mirror}] 2.2 10 0] - 1.08}]
set x_gate_last [expr {[finger_x [expr {$x_end - 2 * $half_dummy - $half_mirror}] 2.2 10 9] + 1.08}]
for {set boundary 1} {$boundary <= 3} {incr boundary} {
    set y [expr {2 * $boundary * $half_row}]
    rect m1 $x_gate_first [expr {$y - 0.625}] $x_gate_last [expr {$y + 0.625}]
    for {set column 0} {$column < 4} {incr column} {
        set cx [expr {$x_mirrors + 2 * $half_dummy + (2 * $column + 1) * $half_mirror}]
        for {set k 0} {$k < 10} {incr k} {
            via via1 [finger_x $cx 2.2 10 $k] $y
        }
    }
    bus vpm $y $x_gate_last
}

# one n-well under the array and the trunks of vpc, vdd and vpm, so that those lines see vdd below
rect nwell [expr {$trunk(vpc) - 1.0}] -0.265 [expr {$x_end + 0.265}] [expr {$y_top + 0.265}]

# cascode gate switches: always-on slices in the first four columns, then the switched ones

set switched {}
set always {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {[string index $slice($row.$column) end] eq "a"} {
            lappend always $row.$column
        } else {
            lappend switched $row.$column
        }
    }
}
set order [concat $always $switched]

set x_switches [expr {$x_end + 1.8}]
set half_switch [lindex [frame sky130_fd_pr__nfet_01v8 [mos 1 0.5]] 0]
set x_switch_end [expr {$x_switches + 32 * $half_switch}]
set x_on 187.15
set x_on_n 187.7

# m1 buses from the bottom: vpc under the nfets, their gates, vpc under the first pfets, their
# gates, vdd under the second pfets, their gates
set y_vpc_n 0.5
set y_gate_n 4.0
set y_vpc_p 4.8
set y_gate_p3 8.2
set y_vdd_p 9.0
set y_gate_p4 12.4
set rows [list \
    [list mn1 sky130_fd_pr__nfet_01v8 1.2 $y_vpc_n $y_gate_n vdd on] \
    [list mp3 sky130_fd_pr__pfet_01v8 5.3 $y_vpc_p $y_gate_p3 vss on_n] \
    [list mp4 sky130_fd_pr__pfet_01v8 9.5 $y_vdd_p $y_gate_p4 vdd on]]
set spine_low {}
foreach device $rows {
    lassign $device suffix type y_frame y_source y_gate fixed driven
    set half_both [lindex [frame $type [mos 1 0.5]] 1]
    set half [lindex [frame $type [list w 1 l 0.5 nf 1 guard 1 botc 0]] 1]
    set yd [expr {$y_frame + $half - ($half_both - $half)}]
    foreach place_index [lsearch -all $order *] {
        set name $slice([lindex $order $place_index])
        set cx [expr {$x_switches + (2 * $place_index + 1) * $half_switch}]
        place_one_sided x${name}_$suffix $type 1 0.5 $cx $yd top
        set x_source [expr {$cx - 0.395}]
        rect m1 [expr {$x_source - 0.115}] $y_source [expr {$x_source + 0.115}] [expr {$yd - 0.3}]
        via via1 [expr {$cx + 0.395}] $yd
        set y_pad [expr {$yd + 0.5 + [gate_offset $type]}]
        rect m1 [expr {$cx - 0.15}] $y_pad [expr {$cx + 0.15}] $y_gate
        if {$suffix eq "mn1"} {
            set spine_y($place_index) $yd
        }
    }
    set x_split [expr {$x_switches + 8 * $half_switch}]
    rect m1 [expr {$x_switches - 0.6}] [expr {$y_gate - 0.15}] [expr {$x_split - 0.3}] [expr {$y_gate + 0.15}]
    set x_driven_end [expr {$driven eq "on" ? $x_on : $x_on_n}]
    rect m1 [expr {$x_split + 0.3}] [expr {$y_gate - 0.15}] [expr {$x_driven_end + 0.2}] [expr {$y_gate + 0.15}]
    via via1 $x_driven_end $y_gate
    set gate_end($suffix) $x_driven_end
    rect m1 [expr {$x_switches - 1.25}] [expr {$y_source - 0.15}] [expr {$x_switch_end - 0.2}] [expr {$y_source + 0.15}]
}

# rings: nfets tapped on vss at their left side, pfets on vdd through one n-well
set y_mn1 [expr {1.2 + [lindex [frame sky130_fd_pr__nfet_01v8 [list w 1 l 0.5 nf 1 guard 1 botc 0]] 1]}]
tap $x_switches $y_mn1
bus vss $y_mn1 [expr {$x_switches + 0.2}]
rect nwell $x_end 4.5 [expr {$x_switch_end + 0.6}] 13.0
set y_mp4 [expr {9.5 + [lindex [frame sky130_fd_pr__pfet_01v8 [list w 1 l 0.5 nf 1 guard 1 botc 0]] 1]}]
tap $x_switches $y_mp4
rect m1 [expr {$x_switches - 0.13}] [expr {$y_vdd_p - 0.15}] [expr {$x_switches + 0.13}] [expr {$y_gate_p4 + 0.15}]
bus vdd $y_mp4 [expr {$x_switches + 0.2}]

# fixed gates of the always-on columns, and vpc to both of its buses
bus vdd $y_gate_n [expr {$x_switches - 0.3}]
via via1 [expr {$x_switches - 0.5}] $y_gate_n
bus vss $y_gate_p3 [expr {$x_switches - 0.3}]
via via1 [expr {$x_switches - 0.5}] $y_gate_p3
set x_vpc [expr {$x_switches - 1.1}]
rect m1 [expr {$x_vpc - 0.15}] [expr {$y_vpc_n - 0.15}] [expr {$x_vpc + 0.15}] [expr {$y_vpc_p + 0.15}]
bus vpc $y_vpc_p [expr {$x_vpc + 0.2}]
via via1 $x_vpc $y_vpc_p

# cascode gate resistors, one strip a slice in the order of the switch columns

lassign [frame sky130_fd_pr__res_high_po_0p35 $strips] half_strips half_height
set x_strips [expr {$x_switches + $half_strips}]
set y_strips [expr {$y_top - $half_height}]
place xstrips sky130_fd_pr__res_high_po_0p35 $x_strips $y_strips $strips
set y_pad_low [expr {$y_strips - 50.995}]
set y_pad_high [expr {$y_strips + 50.995}]

# vss on the resistor ring, from the bottom switch bus level
set y_ring_low [expr {$y_strips - $half_height}]

# fan-out from the switch spines up to the lower strip ends, each turning one level higher than
# the one before, so that no two cross
set y_level [expr {$y_gate_p4 + 0.8}]
foreach place_index [lsearch -all $order *] {
    set name $slice([lindex $order $place_index])
    set x_spine [expr {$x_switches + (2 * $place_index + 1) * $half_switch + 0.395}]
    set x_strip [expr {$x_strips + ($place_index - 7.5) * 0.83}]
    rect m2 [expr {$x_spine - 0.15}] [expr {$spine_y($place_index) - 0.2}] [expr {$x_spine + 0.15}] [expr {$y_level + 0.13}]
    rect m2 [expr {$x_strip - 0.13}] [expr {$y_level - 0.13}] [expr {$x_spine + 0.15}] [expr {$y_level + 0.13}]
    rect m2 [expr {$x_strip - 0.13}] [expr {$y_level - 0.13}] [expr {$x_strip + 0.13}] $y_pad_low
    via via1 $x_strip $y_pad_low
    set y_level [expr {$y_level + 0.45}]

    # upper strip end down to the slice's cg track, over the strip
    set y_cg $cg_y($name)
    rect m1 [expr {$x_strip - 0.115}] [expr {$y_cg - 0.1}] [expr {$x_strip + 0.115}] $y_pad_high
    via via1 $x_strip $y_cg
    m2 $cg_start($name) [expr {$x_strip + 0.2}] $y_cg
}

# range driver: two blocks of pfets over nfets, gates from buses outside each pair of rows, sources
# and drains from buses between them, every bus led to an m1 riser of its net on the right

set x_driver [expr {$x_switches + 2 * $half_strips + 1.0}]
set riser_nets {{set clear} {set_n clear_n} range range_n range_buf vdd vss on on_n}
set index 0
foreach group $riser_nets {
    foreach net $group {
        set riser($net) [expr {183.3 + 0.55 * $index}]
    }
    incr index
}

proc riser_bus {net y x_left} {
    global riser riser_y
    m2 $x_left [expr {$riser($net) + 0.2}] $y
    via via1 $riser($net) $y
    lappend riser_y($net) $y
}

# columns: {pfet width gate left right nfet width gate left right}; zones list their buses top down
proc logic {y_top columns p_gates sd n_gates} {
    global x_driver
    set pitch 0.7
    set half_switch [lindex [frame sky130_fd_pr__nfet_01v8 [mos 1 0.5]] 0]
    # a device of another width gets a ring of its own, because rings of unequal height clash where
    # they overlap
    set xs {}
    set x [expr {$x_driver + $half_switch}]
    set widths {}
    foreach column $columns {
        set column_widths [list [lindex $column 1] [lindex $column 6]]
        if {$widths ne "" && $column_widths ne $widths} {
            set x [expr {$x + 0.6}]
        }
        set widths $column_widths
        lappend xs $x
        set x [expr {$x + 2 * $half_switch}]
    }
    set x_last $x
    set y_bus [dict create]
    set y [expr {$y_top - 0.3}]
    foreach net $p_gates {
        dict set y_bus p.$net $y
        set y [expr {$y - $pitch}]
    }

    # pfet row, gate contacts on top, tops of the frames level
    set p_top [expr {$y + $pitch - 0.6}]
    set p_bottom $p_top
    foreach column $columns x $xs {
        lassign $column name w gate left right
        set yd($name) [expr {$p_top - $w / 2.0 - 0.83}]
        lassign [place_one_sided $name sky130_fd_pr__pfet_01v8 $w 0.5 $x $yd($name) top] bottom
        set p_bottom [expr {min($p_bottom, $bottom)}]
        if {$x == $x_driver + $half_switch} {
            set p_tap $bottom
        }
    }
    rect nwell [expr {$x_driver - 0.265}] [expr {$p_bottom - 0.265}] [expr {$x_last - 2 * $half_switch + 0.265}] [expr {$p_top + 0.265}]
    set y [expr {$p_bottom - 0.6}]
    foreach net $sd {
        dict set y_bus sd.$net $y
        set y [expr {$y - $pitch}]
    }

    # nfet row, gate contacts below, tops of the frames level
    set n_top [expr {$y + $pitch - 0.6}]
    set n_bottom $n_top
    foreach column $columns x $xs {
        set name [lindex $column 5]
        set w [lindex $column 6]
        if {$name ne ""} {
            set yd($name) [expr {$n_top - $w / 2.0 - 0.475}]
            lassign [place_one_sided $name sky130_fd_pr__nfet_01v8 $w 0.5 $x $yd($name) bottom] bottom top
            set n_bottom [expr {min($n_bottom, $bottom)}]
            if {$x == $x_driver + $half_switch} {
                set n_tap $top
            }
        }
    }
    set y [expr {$n_bottom - 0.6}]
    foreach net $n_gates {
        dict set y_bus n.$net $y
        set y [expr {$y - $pitch}]
    }

    # wiring: gates straight to their buses, strips through the ring to theirs
    foreach column $columns x $xs {
        foreach {name w gate left right} $column kind {p n} {
            if {$name eq ""} {
                continue
            }
            set half_w [expr {$w / 2.0}]
            if {$kind eq "p"} {
                set y_pad [expr {$yd($name) + $half_w + 0.32}]
                set y_strip [expr {$yd($name) - $half_w + 0.2}]
                set gate_zone p
            } else {
                set y_pad [expr {$yd($name) - $half_w - 0.275}]
                set y_strip [expr {$yd($name) + $half_w - 0.2}]
                set gate_zone n
            }
            set y_gate [dict get $y_bus $gate_zone.$gate]
            rect m1 [expr {$x - 0.15}] [expr {min($y_pad, $y_gate)}] [expr {$x + 0.15}] [expr {max($y_pad, $y_gate)}]
            via via1 $x $y_gate
            foreach net [list $left $right] x_strip [list [expr {$x - 0.395}] [expr {$x + 0.395}]] {
                set y_sd [dict get $y_bus sd.$net]
                rect m1 [expr {$x_strip - 0.115}] [expr {min($y_strip, $y_sd)}] [expr {$x_strip + 0.115}] [expr {max($y_strip, $y_sd)}]
                via via1 $x_strip $y_sd
            }
        }
    }

    # rings tapped at their left ends onto the outermost supply buses
    tap $x_driver $p_tap
    rect m2 [expr {$x_driver - 0.15}] [dict get $y_bus sd.vdd] [expr {$x_driver + 0.15}] $p_tap
    tap $x_driver $n_tap
    rect m2 [expr {$x_driver - 0.15}] $n_tap [expr {$x_driver + 0.15}] [dict get $y_bus sd.vss]

    dict for {key y} $y_bus {
        set net [lindex [split $key .] 1]
        if {$net ni {n3 n6}} {
            riser_bus $net $y [expr {$x_driver - 0.3}]
        } else {
            m2 [expr {$x_driver - 0.3}] [expr {$x_last - 2 * $half_switch + 0.6}] $y
        }
    }
    return [expr {$y + $pitch - 0.3}]
}

set y [logic $y_top {
    {xmp1 1.3 range vdd range_n     xmn1 0.65 range vss range_n}
    {xmp2 1.3 range_n vdd range_buf xmn2 0.65 range_n vss range_buf}
    {xmp4 1.3 set vdd set_n         xmn4 0.65 set vss set_n}
    {xmp3a 1.3 range_n vdd set      xmn3a 1 range_n n3 set}
    {xmp3b 1.3 on_n set vdd         xmn3b 1 on_n n3 vss}
    {xmp5 2 set_n vdd on            xmn5 1 set_n vss on}
} {range range_n on_n set set_n} {vdd range_n range_buf set set_n on n3 vss} {range range_n on_n set set_n}]

set y [logic [expr {$y - 1.0}] {
    {xmp7 1.3 clear vdd clear_n     xmn7 0.65 clear vss clear_n}
    {xmp6a 1.3 range_buf vdd clear  xmn6a 1 range_buf n6 clear}
    {xmp6b 1.3 on clear vdd         xmn6b 1 on n6 vss}
    {xmp8 2 clear_n vdd on_n        xmn8 1 clear_n vss on_n}
} {range_buf on clear clear_n} {vdd clear clear_n on_n n6 vss} {range_buf on clear clear_n}]

# range keeper, gate on top, then its capacitor to vss over the driver
set y_gate [expr {$y - 1.3}]
riser_bus range_n $y_gate [expr {$x_driver - 0.3}]
set w_keeper 0.42
set l_keeper 4
set half_keeper [lindex [frame sky130_fd_pr__nfet_01v8 [mos $w_keeper $l_keeper]] 0]
set x_keeper [expr {$x_driver + $half_keeper}]
set yd [expr {$y_gate - 0.6 - $w_keeper / 2.0 - 0.275 - 0.2}]
lassign [place_one_sided xmnk sky130_fd_pr__nfet_01v8 $w_keeper $l_keeper $x_keeper $yd top] keeper_bottom
rect m1 [expr {$x_keeper - 0.15}] [expr {$yd + $w_keeper / 2.0 + 0.275}] [expr {$x_keeper + 0.15}] $y_gate
via via1 $x_keeper $y_gate
set y_vss [expr {$keeper_bottom - 0.6}]
set y_range [expr {$y_vss - 0.7}]
foreach net {range vss} y_sd [list $y_range $y_vss] x_strip [list [expr {$x_keeper + 2.145}] [expr {$x_keeper - 2.145}]] {
    rect m1 [expr {$x_strip - 0.115}] $y_sd [expr {$x_strip + 0.115}] [expr {$yd + $w_keeper / 2.0 - 0.1}]
    via via1 $x_strip $y_sd
    riser_bus $net $y_sd [expr {$x_driver - 0.3}]
}
tap $x_driver $keeper_bottom
rect m2 [expr {$x_driver - 0.15}] $y_vss [expr {$x_driver + 0.15}] $keeper_bottom

set w_keep_cap 10
set cx [expr {$x_driver + 5.5}]
set cy [expr {$y_top - 12.0}]
place xck sky130_fd_pr__cap_mim_m3_1 $cx $cy [list w $w_keep_cap l $w_keep_cap]
set y_strap_top [expr {$cy + $w_keep_cap / 2.0 + 2.0}]
rect m4 [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$y_strap_top + 0.5}]
rect m4 [expr {$cx - 0.5}] [expr {$y_strap_top - 0.5}] [expr {$riser(range) + 0.5}] [expr {$y_strap_top + 0.5}]
stack $riser(range) $y_strap_top m1 m4
lappend riser_y(range) $y_strap_top
set x_bottom [expr {$cx + $w_keep_cap / 2.0 + 1.16}]
set y_strap_low [expr {$cy - $w_keep_cap / 2.0 - 2.0}]
rect m4 $x_bottom [expr {$y_strap_low - 0.5}] [expr {$x_bottom + 0.48}] $cy
rect m4 $x_bottom [expr {$y_strap_low - 0.5}] [expr {$riser(vss) + 0.5}] [expr {$y_strap_low + 0.5}]
stack $riser(vss) $y_strap_low m1 m4
lappend riser_y(vss) $y_strap_low

# supplies and range from the trunks, over the resistor strips, between the second row's tracks
set y_row [expr {3 * $half_row}]
foreach net {vss vdd range} offset {-4.0 -5.2 -6.4} {
    set y [expr {$y_row + $offset}]
    bus $net $y [expr {$riser($net) + 0.2}]
    via via1 $riser($net) $y
    lappend riser_y($net) $y
}
tap $x_switches [expr {$y_row - 4.0}]

# on and on_n leave the risers on m2 down to the switch gates
foreach net {on on_n} y_low [list $y_gate_n $y_gate_p3] {
    set y_link [expr {$y_row - 10.0}]
    via via1 $riser($net) $y_link
    lappend riser_y($net) $y_link
    rect m2 [expr {$riser($net) - 0.15}] $y_low [expr {$riser($net) + 0.15}] $y_link
}

foreach net [array names riser_y] {
    set low [tcl::mathfunc::min {*}$riser_y($net)]
    set high [tcl::mathfunc::max {*}$riser_y($net)]
    rect m1 [expr {$riser($net) - 0.115}] [expr {$low - 0.2}] [expr {$riser($net) + 0.115}] [expr {$high + 0.2}]
}

# trunks, with the ports labelled at their top ends
trunks $ports

file mkdir build/gds
gds write build/gds/output_bank.gds
quit -noprompt
