* powerdown: supply ramp with enable low, then enable high, low, high and a 100 ns low pulse, outputs into replica tails

.include design/output_bank.spice
.include design/cgm_bias.spice

.param code = 0
.param units = {1 + 3*range}
.param nominal = {20u*units}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

* enable through 1 kohm with 1 ns edges: low through the ramp, high at 30 us, low at 60 us,
* high at 90 us, and low from 120 us to 120.1 us
venable edrv 0 pwl(0 0 30u 0 30.001u {vdd} 60u {vdd} 60.001u 0 90u 0 90.001u {vdd}
+ 120u {vdd} 120.001u 0 120.1u 0 120.101u {vdd})
renable edrv enable 1k

* slope code, pins through 1 kohm from the supply
eslope1 slope1_drive 0 vdd 0 {floor(code/2)}
eslope0 slope0_drive 0 vdd 0 {code - 2*floor(code/2)}
rslope1 slope1_drive slope1 1k
rslope0 slope0_drive slope0 1k

xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* replica tails: nfet_01v8 at M1's L and current density, 100 fF of wiring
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

vnominal nominal_node 0 {nominal}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) i(vload1) i(vload2) i(vload3) i(vload4) v(nominal_node)
tran 10n 150u
meas tran nominal find v(nominal_node) at=0
let nominal_ua = nominal * 1e6
echo "nominal_ua = $&nominal_ua"
echo "edge_on_us = 30"
echo "edge_off_us = 60"
echo "edge_on_again_us = 90"
echo "edge_pulse_us = 120"
echo "edge_pulse_end_us = 120.1"

* the post step reads the currents while off, the finals and the edge times from the trace
let i_vdd = -i(vsup)
let i_out1 = i(vload1)
let i_out2 = i(vload2)
let i_out3 = i(vload3)
let i_out4 = i(vload4)
wrdata powerdown.txt i_vdd i_out1 i_out2 i_out3 i_out4
.endc
.end
