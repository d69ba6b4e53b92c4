* margins: saturation margin of the core's amplifier devices, of cascode_bias's sinks and of out1's always-on slice, schematic only

.include design/output_bank.spice
.include design/cgm_bias.spice

.param hold = {0.4 - 0.8*output_high}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

ehold top 0 vdd 0 {output_high}
vout1 out1 top {hold}
vout2 out2 top {hold}
vout3 out3 top {hold}
vout4 out4 top {hold}

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

.control
set num_threads=1
save i(vout1)
save @m.xdut.xcore.xamp.xma5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xamp.xma5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xamp.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xamp.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xbeta.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xbeta.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xbeta.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xbeta.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xs1a.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbank.xs1a.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbank.xs1a.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbank.xs1a.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 30u

let margin = @m.xdut.xcore.xamp.xma5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xamp.xma5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran tail find margin at=29u
echo "tail_margin_v = $&tail"
let margin = @m.xdut.xcore.xamp.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xamp.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran pair find margin at=29u
echo "pair_margin_v = $&pair"
let margin = @m.xdut.xcore.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran diode find margin at=29u
echo "pair_diode_side_margin_v = $&diode"

* bsim4 reports pfet vds and vdsat as magnitudes
let margin = @m.xdut.xcore.xbeta.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xbeta.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran m3 find margin at=29u
echo "m3_margin_v = $&m3"
let margin = @m.xdut.xcore.xbeta.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xbeta.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran m4 find margin at=29u
echo "m4_margin_v = $&m4"

* cascode_bias's sinks and their cascodes
let margin = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn1 find margin at=29u
echo "sink_margin_mn1_v = $&margin_mn1"
let margin = @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn2 find margin at=29u
echo "sink_margin_mn2_v = $&margin_mn2"
let margin = @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn4 find margin at=29u
echo "sink_margin_mn4_v = $&margin_mn4"
let margin = @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn5 find margin at=29u
echo "sink_margin_mn5_v = $&margin_mn5"
let margin = @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn6 find margin at=29u
echo "sink_margin_mn6_v = $&margin_mn6"
let margin = @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn7 find margin at=29u
echo "sink_margin_mn7_v = $&margin_mn7"
let margin = @m.xdut.xbank.xs1a.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xs1a.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
meas tran mirror find margin at=29u
echo "mirror_margin_v = $&mirror"
let margin = @m.xdut.xbank.xs1a.xmp2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbank.xs1a.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
meas tran cascode find margin at=29u
echo "cascode_margin_v = $&cascode"
.endc
.end
