* powerdown: supply ramp with enable low, then enable high, low, high and low pulses of 100 ns, 20 ns and 1 us, outputs into replica tails

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param code = 0
.param units = {1 + 3*range}
.param nominal = {20u*units}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0

* range and the code pins through 1 kohm to the rail they select, so a pin held high draws
* from vsup and the supply readings include any current it takes
rrange_high vdd range {1k + (1 - range)*1T}
rrange_low range vss {1k + range*1T}
rslope1_high vdd slope1 {1k + (1 - floor(code/2))*1T}
rslope1_low slope1 vss {1k + floor(code/2)*1T}
rslope0_high vdd slope0 {1k + (1 - code + 2*floor(code/2))*1T}
rslope0_low slope0 vss {1k + (code - 2*floor(code/2))*1T}

* enable through 1 kohm with 1 ns edges: low through the ramp, high at 30 us, low at 60 us,
* high at 90 us, then low for 100 ns at 120 us, 20 ns at 145 us and 1 us at 170 us
venable edrv 0 pwl(0 0 30u 0 30.001u {vdd} 60u {vdd} 60.001u 0 90u 0 90.001u {vdd}
+ 120u {vdd} 120.001u 0 120.1u 0 120.101u {vdd}
+ 145u {vdd} 145.001u 0 145.02u 0 145.021u {vdd}
+ 170u {vdd} 170.001u 0 171u 0 171.001u {vdd})
renable edrv enable 1k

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

* the step grows to 50 ns where the circuit is quiet (tran's fourth argument), and trtol 0.3
* against ngspice's default 7 holds its truncation error through edges, wakes and peaks
* (doc/design_notes.md, CI time)
.option trtol=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) i(vload1) i(vload2) i(vload3) i(vload4) v(nominal_node)
tran 10n 196u 0 50n
meas tran nominal find v(nominal_node) at=0
let nominal_ua = nominal * 1e6
echo "nominal_ua = $&nominal_ua"
echo "edge_on_us = 30"
echo "edge_off_us = 60"
echo "edge_on_again_us = 90"
echo "edge_pulse_us = 120"
echo "edge_pulse_end_us = 120.1"
echo "edge_pulse_us = 145"
echo "edge_pulse_end_us = 145.02"
echo "edge_pulse_us = 170"
echo "edge_pulse_end_us = 171"

* the post step reads the currents while off, the finals and the edge times from the trace
let i_vdd = -i(vsup)
let i_out1 = i(vload1)
let i_out2 = i(vload2)
let i_out3 = i(vload3)
let i_out4 = i(vload4)
wrdata powerdown.txt i_vdd i_out1 i_out2 i_out3 i_out4
.endc
.end
