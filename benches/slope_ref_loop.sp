* slope_ref_loop: slope_ref's loop alone through a Tian probe between vbt and vbt_loop, vbp from a diode on 10 uA

.param series = 1
.param shunt = 0

* the supply ramps from 0 V in the transient and stands at vdd for .op and .ac; the sink follows it
* 2 us later, so vbp does not dive while the diode cannot carry it yet
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vgnd vss 0 0
isink vbp 0 dc 10u pwl(0 0 12u 0 14u 10u)

* vbp from a diode the size of the core's M3
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
+ nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 mult=1 m=1

* slope_ref has a supply of its own, so its current reads apart
vslope vdd vdd_slope 0
xslope vdd_slope vss vdd vss vbp vbt vbt_loop slope_ref

* the three vbt units of cascode_bias at code 0, each into vss through its steering switch
vunit1 vdd unit1 0
xunit1 drain1 vbt unit1 vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xswitch1 drain1 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 drain2 vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xswitch2 drain2 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xunit3 drain3 vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xswitch3 drain3 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* estimated routing to cascode_bias, as in cgm_bias
cwire_vbt vbt vdd 100f

* probe: series source from the amplifier side, shunt source into it
vprobe vbt vbt_loop dc 0 ac {series}
iprobe 0 vbt dc 0 ac {shunt}

* near the working point, so .op does not settle with vbt at vdd
.nodeset v(vbt)={vdd-0.75} v(vbt_loop)={vdd-0.75} v(vbp)={vdd-0.7}

.option itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* working point at the end of the supply ramp
tran 20n 80u
meas tran unit_ramp avg i(vunit1) from=75u to=80u
meas tran vbt_ramp avg v(vbt) from=75u to=80u
meas tran supply_ramp avg i(vslope) from=75u to=80u
meas tran vbp_ramp avg v(vbp) from=75u to=80u
meas tran tail_vds_ramp avg v(xslope.vt) from=75u to=80u
meas tran tail_vgs_ramp avg v(xslope.gt) from=75u to=80u
meas tran vr_ramp avg v(xslope.vr) from=75u to=80u
meas tran ve_ramp avg v(xslope.ve) from=75u to=80u
let it = unit_ramp * 1e6
let supply = supply_ramp * 1e6
echo "it_ua = $&it"
echo "slope_supply_ua = $&supply"
echo "vbt_v = $&vbt_ramp"
echo "vbp_v = $&vbp_ramp"
echo "tail_vds_v = $&tail_vds_ramp"
echo "tail_vgs_v = $&tail_vgs_ramp"
echo "vr_v = $&vr_ramp"
echo "ve_v = $&ve_ramp"

* the small-signal point must be the ramp's working state: the guard reads It from the ramp, and
* nothing when .op left vbt more than 5 mV away from it
op
let vbt_away = abs(v(vbt) - tran1.vbt_ramp) * 1000
echo "op_vbt_away_mv = $&vbt_away"
let branch = tran1.it * (vbt_away lt 5)
echo "op_branch_ua = $&branch"
echo "op_branch_min_ua = 1.5"

ac dec 20 10 1g
let v1_re = real(v(vbt))
let v1_im = imag(v(vbt))
let i1_re = real(i(vprobe))
let i1_im = imag(i(vprobe))
alterparam series = 0
alterparam shunt = 1
reset
ac dec 20 10 1g
let v2_re = real(v(vbt))
let v2_im = imag(v(vbt))
let i2_re = real(i(vprobe))
let i2_im = imag(i(vprobe))
let v1_re = ac1.v1_re
let v1_im = ac1.v1_im
let i1_re = ac1.i1_re
let i1_im = ac1.i1_im
wrdata loop.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
.endc
.end
