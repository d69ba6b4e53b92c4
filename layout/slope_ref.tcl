# sizes in um, as drawn in design/slope_ref.sch
array set size {
    mp_w 40     mp_l 16
    mtw_w 64    mtw_l 0.35
    mn_w 32     mn_l 0.5
    mnd_w 80    mnd_l 2
    ma_w 4      ma_l 4
    mps_w 4     mps_l 0.5
    mns_w 1     mns_l 0.5
    msa1_w 4    msa1_l 0.5
    msa2_w 0.42 msa2_l 8
    msa3_w 0.42 msa3_l 4
    msa4_w 1    msa4_l 0.5
    rt_l 61     rt_strips 8
    c_w 30      c_l 30      c_columns 4  c_rows 2
}

# one vertical m3 trunk a net on the left, every device band to its right
set top slope_ref
set nets {vdd vss enable_on enable_off vbp vbt vbt_loop ve vt gt vbt_keep vsa sa_en}
set ports {vdd vss enable_on enable_off vbp vbt vbt_loop}
source layout/lib.tcl
set x0 [trunks_at 0.0]

load slope_ref

# band C: Rt, the pnp and the small switches, each with its own ring

set yc 7.0
set pitch 1.17
set y_vr [expr {$yc - 3.5 * $pitch}]
set y_vss [expr {$yc + 3.5 * $pitch}]
set band_c [dict create enable_on 0.4 enable_off 1.2 vbp 2.0 vr $y_vr sa_en 3.8 vsa 4.6 gt 5.4 \
    vdd 6.2 ve $yc vbt 7.8 vss $y_vss]

# switches of the slew path and the shunts
proc next {type w l x} {
    lassign [frame $type [mos $w $l]] half_width
    return [expr {$x + $half_width + 0.9}]
}

# the slew sense sits at Rt's vr end, so that vr, the second pole of the loop, stays short
set cx [next sky130_fd_pr__nfet_01v8_lvt $size(msa1_w) $size(msa1_l) [expr {$x0 + 0.7}]]
set x [lone xmsa1 sky130_fd_pr__nfet_01v8_lvt $size(msa1_w) $size(msa1_l) $cx $yc vss vr vsa vss $band_c]

# vr has no trunk: one m3 line joins its three buses, clear of the plates, midway between the slew
# sense's gate and the vr strip of the first copy in band A, where the three buses are shortest
lassign [frame sky130_fd_pr__pfet_01v8_lvt [mos [expr {$size(mp_w) / 2.0}] $size(mp_l)]] copy_half_width
set x_vr [expr {($cx + $x0 + 3 * $copy_half_width + $size(mp_l) / 2.0 + 0.145) / 2.0}]
via via2 $x_vr $y_vr
reached $y_vr $x_vr

# Rt's eight strips lie along x and are joined end to end in m1, so its two ends are both on the left,
# the lowest strip on vr and the highest on vss
set x_rt [expr {$x + 1.2}]
lassign [frame sky130_fd_pr__res_high_po_0p69 [list l $size(rt_l) nx $size(rt_strips)]] rt_half_height rt_half_width
set cx [expr {$x_rt + $rt_half_width}]
place xrt sky130_fd_pr__res_high_po_0p69 $cx $yc [list l $size(rt_l) nx $size(rt_strips)] 90
set end [expr {$size(rt_l) / 2.0 + 1.0}]
for {set k 0} {$k < $size(rt_strips) - 1} {incr k} {
    set y_low [expr {$yc + ($k - 3.5) * $pitch}]
    set x_end [expr {$k % 2 ? $cx - $end : $cx + $end}]
    rect m1 [expr {$x_end - 0.295}] [expr {$y_low - 0.3}] [expr {$x_end + 0.295}] [expr {$y_low + $pitch + 0.3}]
}
foreach y_end [list $y_vr $y_vss] {
    via via1 [expr {$cx - $end}] $y_end
    reached $y_end [expr {$cx - $end}]
}
tap_on $x_rt $y_vss
set x [expr {$cx + $rt_half_width + 2.0}]

# the pnp, base tied to the collector ring in li, collector on vss, emitter on ve
# the generator only wraps the kit's cell, and fails headless, so the kit's cell is placed
set x_pnp $x
set y_pnp [expr {$yc - 3.35}]
box values [i $x_pnp] [i $y_pnp] [i $x_pnp] [i $y_pnp]
getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
identify xq1
rect li [expr {$x_pnp + 0.13}] [expr {$yc - 0.35}] [expr {$x_pnp + 1.305}] [expr {$yc + 0.35}]
tie [expr {$x_pnp + 3.35}] [expr {$y_pnp + 6.34}] $y_vss
via via1 [expr {$x_pnp + 3.35}] $yc
reached $yc [expr {$x_pnp + 3.35}]
set x [expr {$x_pnp + 6.7 + 2.0}]

set cx [next sky130_fd_pr__nfet_01v8 $size(mns_w) $size(mns_l) $x]
set x [lone xmns sky130_fd_pr__nfet_01v8 $size(mns_w) $size(mns_l) $cx $yc vss enable_off gt vss $band_c]
set cx [next sky130_fd_pr__nfet_01v8 $size(msa4_w) $size(msa4_l) [expr {$x + 1.0}]]
set x [lone xmsa4 sky130_fd_pr__nfet_01v8 $size(msa4_w) $size(msa4_l) $cx $yc vss enable_on sa_en vss $band_c]
set cx [next sky130_fd_pr__nfet_01v8 $size(msa3_w) $size(msa3_l) [expr {$x + 1.0}]]
set x [lone xmsa3 sky130_fd_pr__nfet_01v8 $size(msa3_w) $size(msa3_l) $cx $yc sa_en vsa vbt vss $band_c]
lassign [frame sky130_fd_pr__nfet_01v8 [mos $size(msa3_w) $size(msa3_l)]] half_width half_height
tie [expr {$cx + 1.5}] [expr {$yc + $half_height}] $y_vss
set cx [next sky130_fd_pr__pfet_01v8 $size(mps_w) $size(mps_l) [expr {$x + 2.0}]]
set x [lone xmps sky130_fd_pr__pfet_01v8 $size(mps_w) $size(mps_l) $cx $yc vdd enable_on vbt vdd $band_c]
set cx [next sky130_fd_pr__pfet_01v8_lvt $size(msa2_w) $size(msa2_l) [expr {$x + 1.0}]]
set x [lone xmsa2 sky130_fd_pr__pfet_01v8_lvt $size(msa2_w) $size(msa2_l) $cx $yc vdd vbp vsa vdd $band_c]
buses $band_c
set y 13.6

# band B: the input pair, four units each of a quarter width in common centroid, the tail and its
# diode, eight units each at the schematic's finger width, and the pfet mirror
set half_height [lindex [frame sky130_fd_pr__nfet_01v8 [mos [expr {$size(mnd_w) / 8.0}] $size(mnd_l)]] 1]
set gates [dict create gt [expr {$y + 0.5}] vr [expr {$y + 1.5}]]
set yc [expr {$y + 2.5 + $half_height}]
dict set gates ve [expr {$yc + $half_height + 1.0}]
dict set gates va [expr {$yc + $half_height + 2.0}]
set sd [dict create gt [expr {$yc - 2.75}] vss [expr {$yc - 1.65}] va [expr {$yc - 0.55}] \
    vbt [expr {$yc + 0.55}] vdd [expr {$yc + 1.65}] vt [expr {$yc + 2.75}]]

tap_on $x0 [dict get $sd vss]
set x [units sky130_fd_pr__nfet_01v8_lvt [expr {$size(mn_w) / 4.0}] $size(mn_l) $x0 $yc {
    {xmn_dummy_left dummy vss}
    {xmn1a vr va vt}
    {xmn2a ve vt vbt}
    {xmn2b ve vbt vt}
    {xmn1b vr vt va}
    {xmn1c vr va vt}
    {xmn2c ve vt vbt}
    {xmn2d ve vbt vt}
    {xmn1d vr vt va}
    {xmn_dummy_right dummy vss}
} $sd $gates]
set x_pair $x
via via2 $x_vr [dict get $gates vr]
reached [dict get $gates vr] $x_vr

# the mirror right beside the pair, and va joined in m1 between them, so that va spans only these two
set x [expr {$x + 3.0}]
set x_va [expr {$x_pair + 1.2}]
foreach net {sd gates} {
    set y_va [dict get [set $net] va]
    via via1 $x_va $y_va
    reached $y_va $x_va
}
rect m1 [expr {$x_va - 0.15}] [expr {[dict get $sd va] - 0.115}] [expr {$x_va + 0.15}] [expr {[dict get $gates va] + 0.115}]
tap_on $x [dict get $sd vdd]
set x [units sky130_fd_pr__pfet_01v8_lvt $size(ma_w) $size(ma_l) $x $yc {
    {xmp_dummy_left dummy vdd}
    {xmp1 va vdd va}
    {xmp2 va vbt vdd}
    {xmp_dummy_right dummy vdd}
} $sd $gates]

set x [expr {$x + 3.0}]
tap_on $x [dict get $sd vss]
set tail [list {xmnd_dummy_left dummy vss}]
foreach group {a b c d} {
    lappend tail [list xmnd${group}1 gt gt vss] [list xmnt${group}1 gt vss vt] \
        [list xmnt${group}2 gt vt vss] [list xmnd${group}2 gt vss gt]
}
lappend tail {xmnd_dummy_right dummy vss}
set x [units sky130_fd_pr__nfet_01v8 [expr {$size(mnd_w) / 8.0}] $size(mnd_l) $x $yc $tail $sd $gates]
buses $sd
buses $gates
set y [expr {[dict get $gates va] + 1.0}]

# band A: the three copies at 40/16, two units each of half width, and vbt's switch in four units
set w [expr {$size(mp_w) / 2.0}]
set half_height [lindex [frame sky130_fd_pr__pfet_01v8_lvt [mos $w $size(mp_l)]] 1]
set gates [dict create vbp [expr {$y + 0.5}]]
set yc [expr {$y + 1.5 + $half_height}]
dict set gates vbt_loop [expr {$yc + $half_height + 1.0}]
dict set gates enable_off [expr {$yc + $half_height + 2.0}]
set sd [dict create vdd [expr {$yc - 3.75}] ve [expr {$yc - 2.25}] gt [expr {$yc - 0.75}] \
    vr [expr {$yc + 0.75}] vbt [expr {$yc + 2.25}] vbt_keep [expr {$yc + 3.75}]]

# the vbt_loop copy nearest the trunks, so that vr stays short
tap_on $x0 [dict get $sd vdd]
set x [units sky130_fd_pr__pfet_01v8_lvt $w $size(mp_l) $x0 $yc {
    {xmp_copy_dummy_left dummy vdd}
    {xmpta vbt_loop vdd vr}
    {xmptb vbt_loop vr vdd}
    {xmpba vbp vdd ve}
    {xmpda vbp vdd gt}
    {xmpdb vbp gt vdd}
    {xmpbb vbp ve vdd}
    {xmp_copy_dummy_right dummy vdd}
} $sd $gates]
# the switch stands 11.2 um off the copies, which brings the cell to 180 um, the width of the column
set x [expr {$x + 11.2}]
tap_on $x [dict get $sd vdd]
set w [expr {$size(mtw_w) / 4.0}]
set x_left $x
set x [units sky130_fd_pr__pfet_01v8_lvt $w $size(mtw_l) $x $yc {
    {xmtwa enable_off vbt_keep vbt}
    {xmtwb enable_off vbt vbt_keep}
    {xmtwc enable_off vbt_keep vbt}
    {xmtwd enable_off vbt vbt_keep}
} $sd $gates]

# the unused lower gate contacts of the short switch are under the m1 area rule, so they are widened
set half_width [lindex [frame sky130_fd_pr__pfet_01v8_lvt [mos $w $size(mtw_l)]] 0]
set y_unused [expr {$yc - $w / 2.0 - [gate_offset sky130_fd_pr__pfet_01v8_lvt]}]
for {set cx [expr {$x_left + $half_width}]} {$cx < $x} {set cx [expr {$cx + 2 * $half_width}]} {
    rect m1 [expr {$cx - 0.15}] [expr {$y_unused - 0.33}] [expr {$cx + 0.15}] [expr {$y_unused + 0.115}]
}
set y_keep [dict get $sd vbt_keep]
via via2 $x_vr [dict get $sd vr]
reached [dict get $sd vr] $x_vr
rect m3 [expr {$x_vr - 0.25}] [expr {$y_vr - 0.25}] [expr {$x_vr + 0.25}] [expr {[dict get $sd vr] + 0.25}]
set y_vdd_a [dict get $sd vdd]

# vbt's capacitor over the devices: cap_mim_m3_2 units stacked on cap_mim_m3_1 units, the m3 bottom
# plates one vdd sheet, the m4 between them one vbt_keep sheet and the m5 top plates one vdd sheet
# the array ends at the switch's right ring side, so that the left ends of the bands, where vr and va
# run, lie under no plate
set x_cap [expr {$x - 131.0}]
set y_cap 0.7
set gap 1.6
set x_cap_end [expr {$x_cap + $size(c_columns) * $size(c_w) + ($size(c_columns) - 1) * $gap}]
set y_cap_end [expr {$y_cap + $size(c_rows) * $size(c_l) + ($size(c_rows) - 1) * $gap}]
for {set column 0} {$column < $size(c_columns)} {incr column} {
    for {set row 0} {$row < $size(c_rows)} {incr row} {
        set x1 [expr {$x_cap + $column * ($size(c_w) + $gap)}]
        set y1 [expr {$y_cap + $row * ($size(c_l) + $gap)}]
        set x2 [expr {$x1 + $size(c_w)}]
        set y2 [expr {$y1 + $size(c_l)}]
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        rect mimcap2 $x1 $y1 $x2 $y2
        rect mim2cc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

# the vdd sheets meet on an m4 island right of the array, vbt_keep goes down beyond them
set x_sheet [expr {$x_cap_end + 3.0}]
rect m3 [expr {$x_cap - 0.5}] [expr {$y_cap - 0.5}] $x_sheet [expr {$y_cap_end + 0.5}]
rect m5 [expr {$x_cap - 0.3}] [expr {$y_cap - 0.3}] $x_sheet [expr {$y_cap_end + 0.3}]
set x_keep [expr {$x_sheet + 2.0}]
rect m4 [expr {$x_cap - 0.3}] [expr {$y_cap - 0.3}] [expr {$x_keep + 0.6}] [expr {$y_cap_end + 0.3}]
set x_island [expr {$x_cap_end + 2.2}]
set y_island [expr {($y_cap + $y_cap_end) / 2.0}]
box values [i [expr {$x_island - 1.3}]] [i [expr {$y_island - 1.3}]] [i [expr {$x_island + 1.3}]] [i [expr {$y_island + 1.3}]]
erase m4
rect m4 [expr {$x_island - 0.7}] [expr {$y_island - 0.7}] [expr {$x_island + 0.7}] [expr {$y_island + 0.7}]
via via3 $x_island $y_island
via via4 $x_island $y_island
for {set column 1} {$column <= $size(c_columns)} {incr column} {
    set x_via [expr {$column < $size(c_columns) ? $x_cap + $column * ($size(c_w) + $gap) - $gap / 2.0 : $x_island}]
    via via2 $x_via $y_vdd_a
    reached $y_vdd_a $x_via
}
rect m3 [expr {$x_keep - 0.6}] [expr {$y_keep - 0.6}] [expr {$x_keep + 0.6}] [expr {$y_keep + 0.6}]
via via3 $x_keep $y_keep
via via2 $x_keep $y_keep
reached $y_keep $x_keep
buses $sd
buses $gates

# trunks, with the ports labelled at their top ends
trunks $ports

file mkdir build/gds
gds write build/gds/slope_ref.gds
quit -noprompt
