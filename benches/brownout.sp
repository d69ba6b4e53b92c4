* brownout: supply ramp, then dips to 0 V, 0.6 V and 1.0 V, outputs into replica tails

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param code = 0
.param units = {1 + 3*range}
.param nominal = {20u*units}

* dip timing: each dip is followed by a window long enough for a 20 us recovery and the hold
* that the settling measurement needs after it
.param ramp = 10u
.param edge = 1u
.param bottom = 5u
.param window = 40u
.param dip1 = 40u
.param dip2 = {dip1 + 2*edge + bottom + window}
.param dip3 = {dip2 + 2*edge + bottom + window}
.param low1 = 0
.param low2 = 0.6
.param low3 = 1.0
.param stop = {dip3 + 2*edge + bottom + window}

vsup vdd 0 pwl(0 0 {ramp} {vdd}
+ {dip1} {vdd} {dip1 + edge} {low1} {dip1 + edge + bottom} {low1} {dip1 + 2*edge + bottom} {vdd}
+ {dip2} {vdd} {dip2 + edge} {low2} {dip2 + edge + bottom} {low2} {dip2 + 2*edge + bottom} {vdd}
+ {dip3} {vdd} {dip3 + edge} {low3} {dip3 + edge + bottom} {low3} {dip3 + 2*edge + bottom} {vdd})
vgnd vss 0 0

* range, the code pins and enable through 1 kohm from the supply, so each follows it through the dips
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k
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
.csparam nominal = {nominal}
.csparam edge = {edge}
.csparam bottom = {bottom}
.csparam stop = {stop}
.csparam dip1 = {dip1}
.csparam dip2 = {dip2}
.csparam dip3 = {dip3}
.csparam low1 = {low1}
.csparam low2 = {low2}
.csparam low3 = {low3}

* the step grows to 50 ns where the circuit is quiet (tran's fourth argument), and trtol 0.3
* against ngspice's default 7 holds its truncation error through edges, wakes and peaks
* (doc/design_notes.md, CI time)
.option trtol=0.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload1) i(vload2) i(vload3) i(vload4)
tran 10n $&stop 0 50n
let nominal_ua = nominal * 1e6
echo "nominal_ua = $&nominal_ua"

* each dip: fall begins, rise begins, supply back at vdd, and the level at the bottom
foreach number 1 2 3
  let start_us = dip$number * 1e6
  let rise_us = (dip$number + edge + bottom) * 1e6
  let return_us = (dip$number + 2*edge + bottom) * 1e6
  let low_v = low$number
  echo "dip_start_us = $&start_us"
  echo "dip_rise_us = $&rise_us"
  echo "dip_return_us = $&return_us"
  echo "dip_low_v = $&low_v"
end

let i_out1 = i(vload1)
let i_out2 = i(vload2)
let i_out3 = i(vload3)
let i_out4 = i(vload4)
wrdata brownout.txt i_out1 i_out2 i_out3 i_out4
.endc
.end
