# sizes in um, as drawn in design/mode_driver.sch
set logic_l 0.5
set keeper_w 0.42
set keeper_l 4
set pin_cap 10

set top mode_driver
set ports {vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n}
set nets [concat $ports slope1_n slope0_n]
source layout/lib.tcl
set x0 [trunks_at 0.0]

# device: name w l gate left right, left and right being the strips at cx -/+ (l/2 + 0.145)
set nmos {
    {xmn2 1 0.5 enable_off enable_on vss}
    {xmn3 1 0.5 slope1 vss slope1_n}
    {xmn4 1 0.5 slope0 slope0_n vss}
    {xmn5 1 0.5 slope1 vss mix1_n}
    {xmn6 1 0.5 slope0 mix1_n vss}
    {xmn7 1 0.5 slope1_n mix1 mix1_stack}
    {xmn8 1 0.5 slope0_n mix1_stack vss}
    {xmn9 1 0.5 slope1 vss mix2_n}
    {xmn10 1 0.5 slope1_n mix2 vss}
    {xmn11 1 0.5 slope1 mix3_n_stack mix3_n}
    {xmn12 1 0.5 slope0 vss mix3_n_stack}
    {xmn13 1 0.5 slope1_n vss mix3}
    {xmn14 1 0.5 slope0_n mix3 vss}
    {xmn1s 1 0.5 enable enable_off schmitt_n}
    {xmn1 1 0.5 enable schmitt_n vss}
    {xmn1f 0.42 0.5 enable_off vdd schmitt_n}
    {xmnk1 0.42 4 enable_off vss enable}
    {xmnk2 0.42 4 slope1_n slope1 vss}
    {xmnk3 0.42 4 slope0_n vss slope0}
}
set pmos {
    {xmp2 2 0.5 enable_off enable_on vdd}
    {xmp3 2 0.5 slope1 vdd slope1_n}
    {xmp4 2 0.5 slope0 slope0_n vdd}
    {xmp5 2 0.5 slope1 vdd mix1_n_stack}
    {xmp6 2 0.5 slope0 mix1_n_stack mix1_n}
    {xmp7 2 0.5 slope1_n mix1 vdd}
    {xmp8 2 0.5 slope0_n vdd mix1}
    {xmp9 2 0.5 slope1 mix2_n vdd}
    {xmp10 2 0.5 slope1_n vdd mix2}
    {xmp11 2 0.5 slope1 mix3_n vdd}
    {xmp12 2 0.5 slope0 vdd mix3_n}
    {xmp13 2 0.5 slope1_n mix3_stack vdd}
    {xmp14 2 0.5 slope0_n mix3 mix3_stack}
    {xmp1s 2 0.5 enable schmitt_p enable_off}
    {xmp1 2 0.5 enable vdd schmitt_p}
    {xmp1f 0.42 0.5 enable_off schmitt_p vss}
}

# tracks: one m2 line a net, 0.7 um apart; a net with a trunk runs to it, a local one spans its devices
set pitch 0.7

proc track_order {devices fields} {
    set order {}
    foreach device $devices {
        foreach field $fields {
            set net [lindex $device $field]
            if {[lsearch $order $net] < 0} {
                lappend order $net
            }
        }
    }
    return $order
}

proc tracks_at {order y step} {
    global pitch
    set rows [dict create]
    foreach net $order {
        dict set rows $net $y
        set y [expr {$y + $step * $pitch}]
    }
    return $rows
}

# a row of devices whose rings overlap; strips run to their tracks (down for nfets, up for pfets) and gates
# the other way; returns the x of every via a track must reach
proc logic_row {kind devices x_left yc sd gates} {
    global reach_x
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8
        set contacts {topc 1 botc 0}
        set side -1
    } else {
        set type sky130_fd_pr__pfet_01v8
        set contacts {topc 0 botc 1}
        set side 1
    }
    set x $x_left
    foreach device $devices {
        lassign $device name w l gate left right
        set params [concat [mos $w $l] $contacts]
        lassign [frame $type $params] half_width
        set cx [expr {$x + $half_width}]
        place $name $type $cx $yc $params

        # strips to their tracks, from inside the contacted diffusion
        set strip [expr {$l / 2.0 + 0.145}]
        set y_in [expr {$yc + ($kind eq "n" ? -0.3 : 0.2)}]
        foreach net [list $left $right] dx [list -$strip $strip] {
            set y_track [dict get $sd $net]
            rect m1 [expr {$cx + $dx - 0.115}] $y_in [expr {$cx + $dx + 0.115}] $y_track
            via via1 [expr {$cx + $dx}] $y_track
            lappend reach_x($net) [expr {$cx + $dx}]
        }

        # gate from its contact to the gate track
        set y_gate [dict get $gates $gate]
        set y_contact [expr {$yc - $side * ($w / 2.0 + ($kind eq "n" ? 0.005 : 0.03))}]
        rect m1 [expr {$cx - 0.15}] $y_contact [expr {$cx + 0.15}] $y_gate
        via via1 $cx $y_gate
        lappend reach_x($gate) $cx
        set x [expr {$x + 2 * $half_width}]
    }
    return $x
}

# the ring's left side tapped and led to the supply's track
proc ring_tap {x yc y_track} {
    via mcon $x $yc
    rect m1 [expr {$x - 0.13}] [expr {min($yc, $y_track)}] [expr {$x + 0.13}] [expr {max($yc, $y_track)}]
    via via1 $x $y_track
}

proc draw_tracks {rows} {
    global nets trunk reach reach_x
    dict for {net y} $rows {
        set xs $reach_x($net)
        set x_high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[lsearch $nets $net] >= 0} {
            bus $net $y $x_high
        } else {
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] $x_high [expr {$y + 0.2}]
        }
    }
}

load mode_driver

# nfet strips below the row, pfet strips above, the gates between
set n_order [track_order $nmos {4 5}]
set g_order [track_order [concat $nmos $pmos] {3}]
set p_order [track_order $pmos {4 5}]
set y_n_tracks 0.5
set n_tracks [tracks_at $n_order $y_n_tracks 1]
set y_n_row [expr {$y_n_tracks + [llength $n_order] * $pitch + 1.8}]
set y_gates [expr {$y_n_row + 2.2}]
set gate_tracks [tracks_at $g_order $y_gates 1]
set y_p_row [expr {$y_gates + [llength $g_order] * $pitch + 2.6}]
set y_p_tracks [expr {$y_p_row + 2.6}]
set p_tracks [tracks_at $p_order $y_p_tracks 1]

# the pfet row is shifted half a device, so no pfet gate strip lines up with an nfet one
set x_p0 [expr {$x0 + [lindex [frame sky130_fd_pr__nfet_01v8 [concat [mos 1 $logic_l] {topc 1 botc 0}]] 0]}]
set x_n [logic_row n $nmos $x0 $y_n_row $n_tracks $gate_tracks]
set x_p [logic_row p $pmos $x_p0 $y_p_row $p_tracks $gate_tracks]
ring_tap $x0 $y_n_row [dict get $n_tracks vss]
ring_tap $x_p0 $y_p_row [dict get $p_tracks vdd]
lappend reach_x(vss) $x0
lappend reach_x(vdd) $x_p0

# pin capacitors over the logic, top plates on the pins and bottom plates on vss
set y_cap [expr {$y_n_row + 0.5 * $pin_cap}]
set x_cap [expr {$x0 + 2.0}]
foreach net {enable slope1 slope0} number {1 2 3} {
    set cx [expr {$x_cap + $pin_cap / 2.0}]
    place xck$number sky130_fd_pr__cap_mim_m3_1 $cx $y_cap [list w $pin_cap l $pin_cap]
    set x_top [expr {$cx - 2.0}]
    set x_bottom [expr {$cx + $pin_cap / 2.0 + 1.4}]
    foreach x [list $x_top $x_bottom] target [list $net vss] half {0.3 0.24} {
        set y_track [dict get $n_tracks $target]
        rect m4 [expr {$x - $half}] $y_track [expr {$x + $half}] $y_cap
        stack $x $y_track m2 m4
        lappend reach_x($target) $x
    }
    set x_cap [expr {$x_cap + $pin_cap + 4.0}]
}

draw_tracks $n_tracks
draw_tracks $gate_tracks
draw_tracks $p_tracks
trunks $ports

file mkdir build/gds
gds write build/gds/mode_driver.gds
quit -noprompt
