* range: outputs held, range up at 40 us and down at 52 us

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0

* 1 kohm source with 1 ns edges
vrange rdrv 0 pwl(0 0 40u 0 40.001u {vdd} 52u {vdd} 52.001u 0)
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

* the step grows to 50 ns where the circuit is quiet (tran's fourth argument), and trtol 0.3
* against ngspice's default 7 holds its truncation error through edges, wakes and peaks
* (doc/design_notes.md, CI time)
.option trtol=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout1) i(vout2) i(vout3) i(vout4) v(xdut.vpm) v(xdut.vpc)
tran 5n 64u 0 50n
echo "step_up_us = 40"
echo "step_down_us = 52"
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
let i_out4 = i(vout4)
let v_vpm = v(xdut.vpm)
let v_vpc = v(xdut.vpc)
wrdata range.txt i_out1 i_out2 i_out3 i_out4 v_vpm v_vpc
.endc
.end
