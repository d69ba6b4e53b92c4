* cascode_bias_levels: vpm and vpc of cascode_bias alone at code 0, with a slice's mirror and cascode on them

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0

* vbp from a diode of the core's m3 at 10 uA, vbt from a diode of slope_ref's master at 3 uA
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=160 nf=4 ad=23.2 as=34.8 pd=161.16 ps=241.74
+ nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0 mult=1 m=1
iref vbp vss 10u
xmtref vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
itref vbt vss 3u

* enabled, code 0
renable_on vdd enable_on 1k
renable_off enable_off vss 1k
rmix1 mix1 vss 1k
rmix2 mix2 vss 1k
rmix3 mix3 vss 1k
rmix1_n vdd mix1_n 1k
rmix2_n vdd mix2_n 1k
rmix3_n vdd mix3_n 1k

xdut vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias

* one output slice's mirror and cascode as in design/output_slice.sch, range 0, out at vdd - 0.4 V
xmirror src vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2.2 W=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.48
+ nrd=0.000966667 nrs=0.000966667 sa=0 sb=0 sd=0 mult=1 m=1
xcascode out vpc src vdd sky130_fd_pr__pfet_01v8 L=1 W=100 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
vout out 0 {vdd - 0.4}

.control
set num_threads=1
save v(vdd) v(vpm) v(vpc) v(src) i(vout)
save @m.xmirror.msky130_fd_pr__pfet_01v8[vds] @m.xmirror.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcascode.msky130_fd_pr__pfet_01v8[vds] @m.xcascode.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 40u
meas tran supply find v(vdd) at=39u
meas tran pm find v(vpm) at=39u
meas tran pc find v(vpc) at=39u
let below = supply - pm
echo "vpm_v = $&below"
let below = supply - pc
echo "vpc_v = $&below"

* saturation margins of the slice, reported beside the levels
let margin = @m.xmirror.msky130_fd_pr__pfet_01v8[vds] - @m.xmirror.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mirror_margin find margin at=39u
echo "mirror_margin_v = $&mirror_margin"
let margin = @m.xcascode.msky130_fd_pr__pfet_01v8[vds] - @m.xcascode.msky130_fd_pr__pfet_01v8[vdsat]
meas tran cascode_margin find margin at=39u
echo "cascode_margin_v = $&cascode_margin"
meas tran slice find i(vout) at=39u
let slice_ua = slice * 1e6
echo "slice_ua = $&slice_ua"
.endc
.end
