* powerdown: supply ramp with enable low, then enable high, low, high and a 100 ns low pulse, outputs into replica tails

.include design/output_bank.spice
.include design/cgm_bias.spice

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

xdut vdd vss enable range out1 out2 out3 out4 cgm_bias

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

* supply and output currents while off, after the ramp and after enable falls
meas tran ramp_supply avg i(vsup) from=25u to=29.9u
meas tran off_supply avg i(vsup) from=85u to=89.9u
let idd_ramp = -ramp_supply * 1e9
let idd_off = -off_supply * 1e9
echo "idd_ramp_off_na = $&idd_ramp"
echo "idd_off_na = $&idd_off"
let i_out1 = i(vload1)
let i_out2 = i(vload2)
let i_out3 = i(vload3)
let i_out4 = i(vload4)
meas tran ramp1 avg i_out1 from=25u to=29.9u
meas tran ramp2 avg i_out2 from=25u to=29.9u
meas tran ramp3 avg i_out3 from=25u to=29.9u
meas tran ramp4 avg i_out4 from=25u to=29.9u
meas tran off1 avg i_out1 from=85u to=89.9u
meas tran off2 avg i_out2 from=85u to=89.9u
meas tran off3 avg i_out3 from=85u to=89.9u
meas tran off4 avg i_out4 from=85u to=89.9u
let out_off = ramp1 * 1e9
echo "out_off_na = $&out_off"
let out_off = ramp2 * 1e9
echo "out_off_na = $&out_off"
let out_off = ramp3 * 1e9
echo "out_off_na = $&out_off"
let out_off = ramp4 * 1e9
echo "out_off_na = $&out_off"
let out_off = off1 * 1e9
echo "out_off_na = $&out_off"
let out_off = off2 * 1e9
echo "out_off_na = $&out_off"
let out_off = off3 * 1e9
echo "out_off_na = $&out_off"
let out_off = off4 * 1e9
echo "out_off_na = $&out_off"

* final over nominal at the end of each time on
meas tran first1 find i_out1 at=59.9u
meas tran first2 find i_out2 at=59.9u
meas tran first3 find i_out3 at=59.9u
meas tran first4 find i_out4 at=59.9u
meas tran again1 find i_out1 at=119.9u
meas tran again2 find i_out2 at=119.9u
meas tran again3 find i_out3 at=119.9u
meas tran again4 find i_out4 at=119.9u
meas tran last1 find i_out1 at=149.9u
meas tran last2 find i_out2 at=149.9u
meas tran last3 find i_out3 at=149.9u
meas tran last4 find i_out4 at=149.9u
let fraction = first1 / nominal
echo "final_fraction = $&fraction"
let fraction = first2 / nominal
echo "final_fraction = $&fraction"
let fraction = first3 / nominal
echo "final_fraction = $&fraction"
let fraction = first4 / nominal
echo "final_fraction = $&fraction"
let fraction = again1 / nominal
echo "final_fraction = $&fraction"
let fraction = again2 / nominal
echo "final_fraction = $&fraction"
let fraction = again3 / nominal
echo "final_fraction = $&fraction"
let fraction = again4 / nominal
echo "final_fraction = $&fraction"
let fraction = last1 / nominal
echo "final_fraction = $&fraction"
let fraction = last2 / nominal
echo "final_fraction = $&fraction"
let fraction = last3 / nominal
echo "final_fraction = $&fraction"
let fraction = last4 / nominal
echo "final_fraction = $&fraction"
wrdata powerdown.txt i_out1 i_out2 i_out3 i_out4
.endc
.end
