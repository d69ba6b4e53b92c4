* supply_step: output currents through 10 ns supply steps from 1.98 V to 1.62 V and back

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}

* power up at the corner's supply, settle at 1.98 V, step down at 45 us and up at 65 us
vsup vdd 0 pwl(0 0 10u {vdd} 25u {vdd} 30u 1.98 45u 1.98 45.01u 1.62 65u 1.62 65.01u 1.98)
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

* holds follow the supply, so vdd - 0.4 V stays vdd - 0.4 V through the steps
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
save i(vout1) i(vout2) i(vout3) i(vout4)
tran 5n 85u 40u 50n
echo "step_down_us = 45"
echo "step_up_us = 65"
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
let i_out4 = i(vout4)
wrdata supply_step.txt i_out1 i_out2 i_out3 i_out4
.endc
.end
