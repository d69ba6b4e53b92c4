# the drawn leaves, read as they were written, and the m3 trunk under each of their ports
set top cgm_bias
set ports {vdd vss enable range slope1 slope0 out1 out2 out3 out4}
source layout/lib.tcl
source build/gds/ports.tcl
set leaves {cgm_core mode_driver slope_ref cascode_bias output_bank}
gds readonly true
foreach leaf $leaves {
    gds read build/gds/$leaf.gds
}
load cgm_bias

# channel between the columns, one m3 track a net; the supplies are wide
set supplies {vdd vss}
# the gate lines that follow vdd (vbp, vpm, vpc, vbt) sit between vdd and the static logic lines, off vss
set track_nets {vss vdd vbp vpm vpc vbt enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n}
set track_width 0.6
set track_pitch 1.0
set supply_width 1.4
set gap 2.0
set channel_gap 1.0

# left column flipped, so the core's and mode_driver's trunks face the channel
proc size_of {cell} {
    global bbox_of
    lassign $bbox_of($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc put {instance cell x y flip} {
    global placed
    box values [i $x] [i $y] [i $x] [i $y]
    if {$flip} {
        getcell $cell h
    } else {
        getcell $cell
    }
    identify $instance
    set placed($instance) [list $cell $x $y $flip]
}

# a point of a leaf in the top cell's coordinates
proc to_top {instance x y} {
    global placed bbox_of
    lassign $placed($instance) cell x0 y0 flip
    lassign $bbox_of($cell) x1 y1 x2 y2
    if {$flip} {
        set x [expr {$x0 + ($x2 - $x)}]
    } else {
        set x [expr {$x0 + ($x - $x1)}]
    }
    return [list $x [expr {$y0 + ($y - $y1)}]]
}

lassign [size_of cgm_core] core_width core_height
lassign [size_of mode_driver] mode_width mode_height
set left_width [expr {max($core_width, $mode_width)}]
put xmode mode_driver [expr {$left_width - $mode_width}] 0.0 1
put xcore cgm_core [expr {$left_width - $core_width}] [expr {$mode_height + $gap}] 1
set left_height [expr {$mode_height + $gap + $core_height}]

set x_track [expr {$left_width + $channel_gap}]
foreach net $track_nets {
    set half [expr {([lsearch $supplies $net] >= 0 ? $supply_width : $track_width) / 2.0}]
    set x_track [expr {$x_track + $half}]
    set track($net) $x_track
    set track_half($net) $half
    set x_track [expr {$x_track + $half + $track_pitch - $track_width}]
}
set x_right [expr {$x_track + $channel_gap}]

# right column from the bottom: slope_ref, cascode_bias, then the output bank under the output pins
set y 0.0
foreach instance {xslope xbias xbank} cell {slope_ref cascode_bias output_bank} {
    put $instance $cell $x_right $y 0
    set y [expr {$y + [lindex [size_of $cell] 1] + $gap}]
}
set right_height [expr {$y - $gap}]
set height [expr {max($left_height, $right_height)}]

# met4 straps from a leaf's trunk to a channel track, each at the first free height on the trunk from
# the target down, clear of the leaves' own met4 and of the straps before it
set obstacles {}
foreach instance [array names placed] {
    set cell [lindex $placed($instance) 0]
    foreach box $met4_of($cell) {
        lassign $box x1 y1 x2 y2
        lassign [to_top $instance $x1 $y1] ax ay
        lassign [to_top $instance $x2 $y2] bx by
        lappend obstacles [list [expr {min($ax, $bx)}] $ay [expr {max($ax, $bx)}] $by]
    }
}

proc clear {x1 y1 x2 y2} {
    global obstacles
    foreach box $obstacles {
        lassign $box a1 b1 a2 b2
        if {$x1 < $a2 + 0.299 && $x2 > $a1 - 0.299 && $y1 < $b2 + 0.299 && $y2 > $b1 - 0.299} {
            return 0
        }
    }
    return 1
}

proc strap {instance net target {y_goal ""}} {
    global placed trunk_of track obstacles reach
    set cell [lindex $placed($instance) 0]
    lassign $trunk_of($cell,$net) x1 y1 x2 y2
    lassign [to_top $instance [expr {($x1 + $x2) / 2.0}] $y1] x_trunk y_low
    set y_high [expr {[lindex [to_top $instance $x1 $y2] 1]}]
    set x_end $track($target)
    set left [expr {min($x_trunk, $x_end) - 0.3}]
    set right [expr {max($x_trunk, $x_end) + 0.3}]
    if {$y_goal eq ""} {
        set y_goal [expr {$y_high - 0.5}]
    }
    set y [expr {min($y_goal, $y_high - 0.5)}]
    while {$y >= $y_low + 0.5 - 1e-9} {
        if {[clear $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]]} {
            rect m4 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            via via3 $x_trunk $y
            via via3 $x_end $y
            lappend obstacles [list $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]]
            lappend reach($target) $y
            return $y
        }
        set y [expr {$y - 0.1}]
    }
    error "no free height for a strap from $instance $net to the $target track"
}

# supplies tapped every 20 um along each leaf's trunk
proc supply_straps {instance net target} {
    global placed trunk_of
    set cell [lindex $placed($instance) 0]
    lassign $trunk_of($cell,$net) x1 y1 x2 y2
    set y_low [lindex [to_top $instance $x1 $y1] 1]
    set y_high [lindex [to_top $instance $x1 $y2] 1]
    set made 0
    for {set y [expr {$y_high - 0.5}]} {$y >= $y_low + 0.5 - 1e-9} {set y [expr {$y - 20.0}]} {
        if {![catch {strap $instance $net $target $y}]} {
            incr made
        }
    }
    if {$made == 0} {
        error "no strap from $instance $net"
    }
}

set links {
    xcore {vbp vbp vbp_loop vbp enable_on enable_on enable_off enable_off}
    xmode {enable_on enable_on enable_off enable_off mix1 mix1 mix2 mix2 mix3 mix3 mix1_n mix1_n mix2_n mix2_n
           mix3_n mix3_n}
    xslope {vbp vbp vbt vbt vbt_loop vbt enable_on enable_on enable_off enable_off}
    xbias {vbp vbp vbt vbt enable_on enable_on enable_off enable_off vpm vpm vpc vpc
           mix1 mix1 mix2 mix2 mix3 mix3 mix1_n mix1_n mix2_n mix2_n mix3_n mix3_n}
    xbank {vpm vpm vpc vpc}
}
# the shortest trunks first, since they leave the fewest heights free
set requests {}
dict for {instance pairs} $links {
    set cell [lindex $placed($instance) 0]
    foreach {net target} $pairs {
        lassign $trunk_of($cell,$net) x1 y1 x2 y2
        lappend requests [list [expr {$y2 - $y1}] $instance $net $target]
    }
}
foreach request [lsort -real -index 0 $requests] {
    lassign $request length instance net target
    strap $instance $net $target
}
foreach instance {xcore xmode xslope xbias xbank} {
    supply_straps $instance vdd vdd
    supply_straps $instance vss vss
}
supply_straps xcore vdd_startup vdd
supply_straps xcore vss_startup vss

# tracks, each from its lowest strap to its highest; the supplies' run to the top edge, where they are pins
foreach net $track_nets {
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    if {[lsearch $supplies $net] >= 0} {
        set high $height
    }
    rect m3 [expr {$track($net) - $track_half($net)}] $low [expr {$track($net) + $track_half($net)}] $high
}

# m2 sheet on vdd under the channel, so the tracks' capacitance goes to the rail that vbp, vpm and vpc
# follow rather than to the substrate
set sheet_left [expr {$left_width + 0.5}]
set sheet_right [expr {$x_right - 0.5}]
rect m2 $sheet_left 0.5 $sheet_right [expr {$height - 0.5}]
for {set y [expr {[tcl::mathfunc::min {*}$reach(vdd)] + 1.0}]} {$y < $height - 2.0} {set y [expr {$y + 10.0}]} {
    via via2 $track(vdd) $y
}

# a pin on its leaf's trunk, carried straight to the cell's edge in m3: the bank's at the top,
# mode_driver's at the bottom
proc pin_from {instance net edge} {
    global placed trunk_of height
    set cell [lindex $placed($instance) 0]
    lassign $trunk_of($cell,$net) x1 y1 x2 y2
    lassign [to_top $instance $x1 $y1] ax ay
    lassign [to_top $instance $x2 $y2] bx by
    set left [expr {min($ax, $bx)}]
    set right [expr {max($ax, $bx)}]
    if {$edge eq "top"} {
        rect m3 $left [expr {$by - 0.5}] $right $height
    } else {
        rect m3 $left 0.0 $right [expr {$ay + 0.5}]
    }
    return [list $left $right]
}

proc pin_label {net left right edge} {
    global ports height
    set y [expr {$edge eq "top" ? $height - 1.0 : 0.0}]
    box values [i $left] [i $y] [i $right] [i [expr {$y + 1.0}]]
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}

foreach net $supplies {
    pin_label $net [expr {$track($net) - $track_half($net)}] [expr {$track($net) + $track_half($net)}] top
}
foreach net {range out1 out2 out3 out4} {
    pin_label $net {*}[pin_from xbank $net top] top
}
foreach net {enable slope1 slope0} {
    pin_label $net {*}[pin_from xmode $net bottom] bottom
}

file mkdir build/gds
file mkdir build/lef
gds write build/gds/cgm_bias.gds
lef write build/lef/cgm_bias.lef -hide
quit -noprompt
