* line: output currents at 1.62 V and 1.98 V supply, outputs held and into replica tails

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}
.param units = {1 + 3*range}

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

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* a second copy into replica tails at M1's L and current density with 100 fF of wiring, because
* the tail's own voltage moves with the current and the held outputs miss that case
xload vdd vss enable range slope1 slope0 load1 load2 load3 load4 cgm_bias
vload1 load1 tail1 0
vload2 load2 tail2 0
vload3 load3 tail3 0
vload4 load4 tail4 0
xtail1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
xtail2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
xtail3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
xtail4 tail4 tail4 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1
cwire1 load1 0 100f
cwire2 load2 0 100f
cwire3 load3 0 100f
cwire4 load4 0 100f

.control
set num_threads=1
save i(vout1) i(vout2) i(vout3) i(vout4) i(vload1) i(vload2) i(vload3) i(vload4)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 90u 0 200n
meas tran held_low1 avg i(vout1) from=50u to=54u
meas tran held_high1 avg i(vout1) from=85u to=89u
meas tran held_low2 avg i(vout2) from=50u to=54u
meas tran held_high2 avg i(vout2) from=85u to=89u
meas tran held_low3 avg i(vout3) from=50u to=54u
meas tran held_high3 avg i(vout3) from=85u to=89u
meas tran held_low4 avg i(vout4) from=50u to=54u
meas tran held_high4 avg i(vout4) from=85u to=89u
meas tran tail_low1 avg i(vload1) from=50u to=54u
meas tran tail_high1 avg i(vload1) from=85u to=89u
meas tran tail_low2 avg i(vload2) from=50u to=54u
meas tran tail_high2 avg i(vload2) from=85u to=89u
meas tran tail_low3 avg i(vload3) from=50u to=54u
meas tran tail_high3 avg i(vload3) from=85u to=89u
meas tran tail_low4 avg i(vload4) from=50u to=54u
meas tran tail_high4 avg i(vload4) from=85u to=89u

let change = abs(held_high1 / held_low1 - 1) * 100
echo "line_pct = $&change"
let change = abs(held_high2 / held_low2 - 1) * 100
echo "line_pct = $&change"
let change = abs(held_high3 / held_low3 - 1) * 100
echo "line_pct = $&change"
let change = abs(held_high4 / held_low4 - 1) * 100
echo "line_pct = $&change"
let change = abs(tail_high1 / tail_low1 - 1) * 100
echo "line_pct = $&change"
let change = abs(tail_high2 / tail_low2 - 1) * 100
echo "line_pct = $&change"
let change = abs(tail_high3 / tail_low3 - 1) * 100
echo "line_pct = $&change"
let change = abs(tail_high4 / tail_low4 - 1) * 100
echo "line_pct = $&change"
.endc
.end
