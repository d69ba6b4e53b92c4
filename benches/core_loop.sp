* core_loop: regulation loop of cgm_core alone through a Tian probe between vbp and vbp_loop, loaded by the next stage

.param series = 1
.param shunt = 0

* the core has a supply of its own, so its current reads apart from the load's
vcore vdd_core 0 {vdd}
vsup vdd 0 {vdd}
vgnd vss 0 0

xcore vdd_core vdd_core vss vss enable_on enable_off vbn vbp vbp_loop cgm_core
renable_on vdd_core enable_on 1k
renable_off enable_off vss 1k

* the input devices on vbp of cascode_bias (the four vbp units, MP3) into their diodes (MN1, MN3) and of
* slope_ref (the pnp's bias and the tail feed), sized as in design/cascode_bias.sch and design/slope_ref.sch
xmpb0 gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmpb1 gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmpb2 gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmpb3 gn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmn1 gn gn vss vss sky130_fd_pr__nfet_01v8 L=8 W=256 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
+ nrd=0.00113281 nrs=0.00113281 sa=0 sb=0 sd=0 mult=1 m=1
xmp3 cn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmn3 cn cn vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

xmpb ve vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xq1 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
xmpd gt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xmnd gt gt vss vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
+ nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1

* probe: series source from the amplifier side, shunt source into it
vprobe vbp vbp_loop dc 0 ac {series}
iprobe 0 vbp dc 0 ac {shunt}

* near the working point, so .op does not settle in the zero-current state
.nodeset v(vbn)=0.8 v(xcore.vreg)=0.8 v(vbp)={vdd-0.7} v(vbp_loop)={vdd-0.7} v(xcore.xamp.vt)=0.33
+ v(xcore.xamp.va)={vdd-0.7} v(xcore.xstartup.vsu)=0

* the small-signal operating point needs more than the default 100 iterations
.option itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* two branches and a tail of half their size draw the core's supply
let branch = -i(vcore) / 2.5 * 1e6
echo "op_branch_ua = $&branch"
echo "op_branch_min_ua = 5"

ac dec 20 10 1g
let v1_re = real(v(vbp))
let v1_im = imag(v(vbp))
let i1_re = real(i(vprobe))
let i1_im = imag(i(vprobe))
alterparam series = 0
alterparam shunt = 1
reset
ac dec 20 10 1g
let v2_re = real(v(vbp))
let v2_im = imag(v(vbp))
let i2_re = real(i(vprobe))
let i2_im = imag(i(vprobe))
let v1_re = ac1.v1_re
let v1_im = ac1.v1_im
let i1_re = ac1.i1_re
let i1_im = ac1.i1_im
wrdata loop.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
.endc
.end
