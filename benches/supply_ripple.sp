* supply_ripple: out1 current change per volt of supply ripple, outputs held

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}
.param units = {1 + 3*range}

vsup vdd 0 dc {vdd} ac 1
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

* holds follow the supply, so vdd - 0.4 V stays vdd - 0.4 V with the ripple
ehold top 0 vdd 0 {output_high}
vout1 out1 top {hold}
vout2 out2 top {hold}
vout3 out3 top {hold}
vout4 out4 top {hold}

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* near the working point, so .op does not settle in the zero-current state; only nodes that keep
* their names in the extracted core, whose inner nets come out flat (xamp_vt for xamp.vt)
.nodeset v(xdut.vbn)=0.8 v(xdut.xcore.vreg)=0.8 v(xdut.vbp)={vdd-0.7}

vunits units_node 0 {units}

* the small-signal operating point needs more than the default 100 iterations
.option itl1=500

.control
set num_threads=1
op
let idc = i(vout1)
let branch = idc / (2 * v(units_node)) * 1e6
echo "op_branch_ua = $&branch"
echo "op_branch_min_ua = 5"

ac dec 100 1k 20meg
let ripple = abs(i(vout1)) / abs(op1.idc) * 100
set wr_singlescale
set wr_vecnames
wrdata ripple.txt ripple
.endc
.end
