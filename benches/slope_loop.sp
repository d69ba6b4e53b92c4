* slope_loop: slope_ref's loop gain through a Tian probe between vbt and vbt_loop

.param series = 1
.param shunt = 0

.include design/output_bank.spice
.include design/cgm_bias_wiring.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xmode vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver

xcore vdd vdd vss vss enable_on enable_off vbn vbp vbp cgm_core
xbias vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank
vrange range 0 0
vout1 out1 0 0.4
vout2 out2 0 0.4
vout3 out3 0 0.4
vout4 out4 0 0.4

* slope_ref has a supply of its own, so its current reads apart
vslope vdd vdd_slope 0
xslope vdd_slope vss enable_on enable_off vbp vbt vbt_loop slope_ref

* wiring between the leaves, as in cgm_bias
xwiring vdd vss enable range slope1 slope0 out1 out2 out3 out4 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbn vbp vbt vpm vpc cgm_bias_wiring

* probe: series source from the amplifier side, shunt source into it
vprobe vbt vbt_loop dc 0 ac {series}
iprobe 0 vbt dc 0 ac {shunt}

* meters: one vbt unit and one vbp unit, each into a diode, read It against a vbp unit's current;
* the vbt meter adds a fourth unit gate to vbt
vvbt_unit vdd vbt_source 0
xvbt_meter vbt_unit vbt vbt_source vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xvbt_diode vbt_unit vbt_unit vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
vvbp_unit vdd vbp_source 0
xvbp_meter vbp_unit vbp vbp_source vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xvbp_diode vbp_unit vbp_unit vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* near the working point, so .op does not settle in the zero-current state
.nodeset v(vbn)=0.8 v(xcore.vreg)=0.8 v(vbp)={vdd-0.7} v(xcore.xamp.vt)=0.33
+ v(xcore.xamp.va)={vdd-0.7} v(xcore.xstartup.vsu)=0
+ v(vbt)={vdd-0.75} v(vbt_loop)={vdd-0.75} v(xslope.vr)=0.7 v(xslope.ve)=0.7 v(xslope.vt)=0.35
+ v(xslope.gt)=0.5 v(xslope.va)={vdd-0.75}

.option itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let unit = i(vvbt_unit) * 1e6
let vbp_unit = i(vvbp_unit) * 1e6
let ratio = unit / vbp_unit
let supply = i(vslope) * 1e6
echo "op_branch_ua = $&unit"
echo "op_branch_min_ua = 1.5"
echo "it_ua = $&unit"
echo "vbp_unit_ua = $&vbp_unit"
echo "it_ratio = $&ratio"
echo "slope_supply_ua = $&supply"
* headroom from node voltages, which hold once slope_ref is extracted
let tail_vds = v(xslope.vt)
echo "tail_vds_v = $&tail_vds"
let tail_vgs = v(xslope.gt)
echo "tail_vgs_v = $&tail_vgs"
let vr = v(xslope.vr)
echo "vr_v = $&vr"
let ve = v(xslope.ve)
echo "ve_v = $&ve"
let vbt_v = v(vbt)
echo "vbt_v = $&vbt_v"
let pair_vds = v(vbt) - v(xslope.vt)
echo "pair_vds_v = $&pair_vds"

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
