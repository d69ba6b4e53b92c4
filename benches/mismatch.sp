* mismatch: out1 against out2 in one seeded sample

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

ehold top 0 vdd 0 {output_high}
vout1 out1 top {hold}
vout2 out2 top {hold}
vout3 out3 top {hold}
vout4 out4 top {hold}

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

.control
set num_threads=1
save i(vout1) i(vout2)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 40u 0 200n
meas tran current1 avg i(vout1) from=35u to=39u
meas tran current2 avg i(vout2) from=35u to=39u
let error = (current1 - current2) / ((current1 + current2) / 2) * 100
echo "pair_error_pct = $&error"
.endc
.end
