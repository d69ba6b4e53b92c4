* line: output currents at 1.62 V and 1.98 V supply

.include design/output_bank.spice
.include design/cgm_bias.spice

.param hold = {0.4 - 0.8*output_high}

* power up at the corner's supply, then 1.62 V from 30 us and 1.98 V from 60 us
vsup vdd 0 pwl(0 0 10u {vdd} 25u {vdd} 30u 1.62 55u 1.62 60u 1.98)
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

* holds follow the supply, so vdd - 0.4 V stays vdd - 0.4 V during the step
ehold top 0 vdd 0 {output_high}
vout1 out1 top {hold}
vout2 out2 top {hold}
vout3 out3 top {hold}
vout4 out4 top {hold}

renable vdd enable 1k
xdut vdd vss enable range out1 out2 out3 out4 cgm_bias

.control
set num_threads=1
save i(vout1) i(vout2) i(vout3) i(vout4)
save @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vdsat]
tran 20n 90u
meas tran low1 avg i(vout1) from=50u to=54u
meas tran low2 avg i(vout2) from=50u to=54u
meas tran low3 avg i(vout3) from=50u to=54u
meas tran low4 avg i(vout4) from=50u to=54u
meas tran high1 avg i(vout1) from=85u to=89u
meas tran high2 avg i(vout2) from=85u to=89u
meas tran high3 avg i(vout3) from=85u to=89u
meas tran high4 avg i(vout4) from=85u to=89u
let change = abs(high1 / low1 - 1) * 100
echo "line_pct = $&change"
let change = abs(high2 / low2 - 1) * 100
echo "line_pct = $&change"
let change = abs(high3 / low3 - 1) * 100
echo "line_pct = $&change"
let change = abs(high4 / low4 - 1) * 100
echo "line_pct = $&change"

* saturation margin of each cascode_bias sink at 1.62 V
let margin = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn1 find margin at=54u
echo "sink_margin_mn1_v = $&margin_mn1"
let margin = @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn2 find margin at=54u
echo "sink_margin_mn2_v = $&margin_mn2"
let margin = @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn4 find margin at=54u
echo "sink_margin_mn4_v = $&margin_mn4"
let margin = @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn5 find margin at=54u
echo "sink_margin_mn5_v = $&margin_mn5"
let margin = @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn6.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn6 find margin at=54u
echo "sink_margin_mn6_v = $&margin_mn6"
let margin = @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn7.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_mn7 find margin at=54u
echo "sink_margin_mn7_v = $&margin_mn7"
.endc
.end
