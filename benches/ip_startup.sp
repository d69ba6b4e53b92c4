* ip_startup: supply ramp of ramp_us into the whole ip, every output into a replica CML tail

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param code = 0
.param units = {1 + 3*range}
.param nominal = {20u*units}
.param ramp = {ramp_us*1u}
.param t_ref = {ramp*min(1.62/vdd, 1)}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

* slope code, pins through 1 kohm from the supply
eslope1 slope1_drive 0 vdd 0 {floor(code/2)}
eslope0 slope0_drive 0 vdd 0 {code - 2*floor(code/2)}
rslope1 slope1_drive slope1 1k
rslope0 slope0_drive slope0 1k
renable vdd enable 1k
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

* parameters read back by the control block
vnominal nominal_node 0 {nominal}
vtref tref_node 0 {t_ref}

* the step grows to 50 ns where the circuit is quiet (tran's fourth argument), and trtol 0.3
* against ngspice's default 7 holds its truncation error through edges, wakes and peaks
* (doc/design_notes.md, CI time)
.option trtol=0.3
.control
set num_threads=1
save i(vload1) i(vload2) i(vload3) i(vload4) v(nominal_node) v(tref_node)
tran 10n 145u 0 50n
meas tran nominal find v(nominal_node) at=0
meas tran t_ref find v(tref_node) at=0
let t_ref_us = t_ref * 1e6
echo "t_ref_us = $&t_ref_us"
.endc

* final fractions and the trace
.include benches/startup_outputs.inc
.end
