* zero_state: supply up, bias lines held in the zero-current state and released at 1 us

.include design/output_bank.spice
.include design/cgm_bias_wiring.spice

.param units = {1 + 3*range}
.param nominal = {20u*units}
.param release = 1u

vsup vdd 0 {vdd}
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xmode vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver

* core supply and both start-up rails apart, to read the start-up current
vcore vdd core_vdd 0
vleg vdd leg_vdd 0
vleg_return leg_vss vss 0
xcore core_vdd leg_vdd vss leg_vss enable_on enable_off vbn vbp vbp cgm_core
xslope vdd vss enable_on enable_off vbp vbt vbt slope_ref
xbias vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank

* wiring between the leaves, as in cgm_bias
xwiring vdd vss enable range slope1 slope0 out1 out2 out3 out4 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbn vbp vbt vpm vpc cgm_bias_wiring

* bench holds on vbn, vbp and vbt, closed through the operating point and opened at the release
* so that every other node starts from a solved zero-current state and none leaves the rails
vhold hold 0 pwl(0 1 {release} 1 {release + 10n} 0)
shold_vbn vbn vss hold 0 hold_switch
shold_vbp vbp vdd hold 0 hold_switch
shold_vbt vbt vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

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
vrelease release_node 0 {release}

* the step grows to 50 ns where the circuit is quiet (tran's fourth argument), and trtol 0.3
* against ngspice's default 7 holds its truncation error through edges, wakes and peaks
* (doc/design_notes.md, CI time)
.option trtol=0.3
.control
set num_threads=1
save i(vload1) i(vload2) i(vload3) i(vload4) i(vcore) i(vleg) i(vleg_return) v(nominal_node) v(release_node)
+ v(vdd) v(vbp) v(vbt) v(vpm) v(vpc) v(xcore.xamp.va) v(vbn) v(xcore.vreg) v(xcore.xstartup.vsu)
tran 10n 145u 0 50n
meas tran nominal find v(nominal_node) at=0
meas tran release find v(release_node) at=0
let t_ref_us = release * 1e6
echo "t_ref_us = $&t_ref_us"

* highest bias node over vdd while held
meas tran supply find v(vdd) at=0
meas tran top_vbp max v(vbp) from=0 to=release
meas tran top_vbt max v(vbt) from=0 to=release
meas tran top_vpm max v(vpm) from=0 to=release
meas tran top_vpc max v(vpc) from=0 to=release
meas tran top_va max v(xcore.xamp.va) from=0 to=release
meas tran top_vbn max v(vbn) from=0 to=release
meas tran top_vreg max v(xcore.vreg) from=0 to=release
let tops = vector(7)
let tops[0] = top_vbp
let tops[1] = top_vpm
let tops[2] = top_vpc
let tops[3] = top_va
let tops[4] = top_vbn
let tops[5] = top_vreg
let tops[6] = top_vbt
let overshoot = vecmax(tops) - supply
echo "overshoot_v = $&overshoot"
.endc

* start-up current, start-up node, final fractions and the trace
.include benches/startup_figures.inc
.end
