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
set track_nets {enable slope1 slope0 vdd vss vbp enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbt vpm vpc range out1 out2 out3 out4}
set track_width 0.6
set track_pitch 1.2
set supply_width 2.0
set gap 2.0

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

set x_track [expr {$left_width + $gap}]
foreach net $track_nets {
    set half [expr {([lsearch $supplies $net] >= 0 ? $supply_width : $track_width) / 2.0}]
    set x_track [expr {$x_track + $half}]
    set track($net) $x_track
    set track_half($net) $half
    set x_track [expr {$x_track + $half + $track_pitch - $track_width}]
}
set x_right [expr {$x_track + $gap}]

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
    xmode {enable enable slope1 slope1 slope0 slope0 enable_on enable_on enable_off enable_off
           mix1 mix1 mix2 mix2 mix3 mix3 mix1_n mix1_n mix2_n mix2_n mix3_n mix3_n}
    xslope {vbp vbp vbt vbt vbt_loop vbt enable_on enable_on enable_off enable_off}
    xbias {vbp vbp vbt vbt enable_on enable_on enable_off enable_off vpm vpm vpc vpc
           mix1 mix1 mix2 mix2 mix3 mix3 mix1_n mix1_n mix2_n mix2_n mix3_n mix3_n}
    xbank {vpm vpm vpc vpc range range out1 out1 out2 out2 out3 out3 out4 out4}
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

# tracks, the pins' tracks run to the cell's edge: outputs, range and supplies at the top,
# enable and the code pins at the bottom
set top_pins {vdd vss range out1 out2 out3 out4}
set bottom_pins {enable slope1 slope0}
foreach net $track_nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    if {[lsearch $top_pins $net] >= 0} {
        set high $height
    } elseif {[lsearch $bottom_pins $net] >= 0} {
        set low 0.0
    } else {
        set low [expr {$low - 0.5}]
        set high [expr {$high + 0.5}]
    }
    rect m3 [expr {$track($net) - $track_half($net)}] $low [expr {$track($net) + $track_half($net)}] $high
    set index [lsearch $ports $net]
    if {$index >= 0} {
        set y_pin [expr {$high == $height ? $height - 1.0 : 0.0}]
        box values [i [expr {$track($net) - $track_half($net)}]] [i $y_pin] \
            [i [expr {$track($net) + $track_half($net)}]] [i [expr {$y_pin + 1.0}]]
        label $net c metal3
        port make [expr {$index + 1}]
    }
}

file mkdir build/gds
file mkdir build/lef
gds write build/gds/cgm_bias.gds
lef write build/lef/cgm_bias.lef -hide
quit -noprompt
