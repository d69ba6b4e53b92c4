* loop: regulation loop gain through a Tian probe between vbp and vbp_loop

.include design/output_bank.spice
.include design/cgm_bias_wiring.spice

.param units = {1 + 3*range}
.param series = 1
.param shunt = 0

vsup vdd 0 {vdd}
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xmode vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver

xcore vdd vdd vss vss enable_on enable_off vbn vbp vbp_loop cgm_core
xslope vdd vss enable_on enable_off vbp vbt vbt slope_ref
xbias vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank

* wiring between the leaves, as in cgm_bias
xwiring vdd vss enable range slope1 slope0 out1 out2 out3 out4 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbn vbp vbt vpm vpc cgm_bias_wiring

* probe: series source from the amplifier side, shunt source into it
vprobe vbp vbp_loop dc 0 ac {series}
iprobe 0 vbp dc 0 ac {shunt}

vload1 out1 tail1 0
vload2 out2 tail2 0
vload3 out3 tail3 0
vload4 out4 tail4 0
xtail1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
xtail2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
xtail3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
xtail4 tail4 tail4 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
cwire1 out1 0 100f
cwire2 out2 0 100f
cwire3 out3 0 100f
cwire4 out4 0 100f

* near the working point, so .op does not settle in the zero-current state
.nodeset v(vbn)=0.8 v(xcore.vreg)=0.8 v(vbp)={vdd-0.7} v(vbp_loop)={vdd-0.7} v(xcore.xamp.vt)=0.33
+ v(xcore.xamp.va)={vdd-0.7} v(xcore.xstartup.vsu)=0

vunits units_node 0 {units}

* the small-signal operating point needs more than the default 100 iterations
.option itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let branch = i(vload1) / (2 * v(units_node)) * 1e6
echo "op_branch_ua = $&branch"
echo "op_branch_min_ua = 5"
* headroom of the amplifier tail and output device from node voltages, which hold on the
* extracted core too; the margins bench reads vds - vdsat from the schematic
let tail_vds = v(xcore.xamp.vt)
echo "tail_vds_v = $&tail_vds"
let pair_vds = v(vbp) - v(xcore.xamp.vt)
echo "pair_vds_v = $&pair_vds"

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
