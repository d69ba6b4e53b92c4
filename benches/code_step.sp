* code_step: outputs held at 0.4 V, slope code 0 to 3 at 40 us and back at 52 us

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

* both pins together through 1 kohm with 1 ns edges
vslope slope_drive 0 pwl(0 0 40u 0 40.001u {vdd} 52u {vdd} 52.001u 0)
rslope1 slope_drive slope1 1k
rslope0 slope_drive slope0 1k

vout1 out1 0 0.4
vout2 out2 0 0.4
vout3 out3 0 0.4
vout4 out4 0 0.4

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
tran 5n 64u 0 50n
echo "step_up_us = 40"
echo "step_down_us = 52"
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
let i_out4 = i(vout4)
wrdata code_step.txt i_out1 i_out2 i_out3 i_out4
.endc
.end
