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
set top cgm_core
set nets {vdd vss vbp vbp_loop vbn vreg va vt vr vsu limit pull vdd_startup vss_startup enable_on enable_off}
set ports {vdd vdd_startup vss vss_startup enable_on enable_off vbn vbp vbp_loop}
source layout/lib.tcl
set x0 [trunks_at 0.0]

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
trunks $ports

file mkdir build/gds
gds write build/gds/cgm_core.gds
quit -noprompt
