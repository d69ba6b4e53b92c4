* iout: output currents at both ranges, outputs held at 0.4 V or vdd - 0.4 V

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param ramp = 10u
.param hold = {0.4 - 0.8*output_high}

* supply ramp from zero, so the core cannot sit in its zero-current state
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgnd vss 0 0

* range low, then high at 45 us, through 1 kohm with 1 ns edges
vrange rdrv 0 pwl(0 0 45u 0 45.001u {vdd})
rrange rdrv range 1k

* output holds: 0.4 V, or vdd - 0.4 V when output_high = 1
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
save v(vdd) v(out1) i(vout1) i(vout2) i(vout3) i(vout4)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 90u 0 200n

meas tran low1 avg i(vout1) from=40u to=44u
meas tran low2 avg i(vout2) from=40u to=44u
meas tran low3 avg i(vout3) from=40u to=44u
meas tran low4 avg i(vout4) from=40u to=44u
meas tran high1 avg i(vout1) from=85u to=89u
meas tran high2 avg i(vout2) from=85u to=89u
meas tran high3 avg i(vout3) from=85u to=89u
meas tran high4 avg i(vout4) from=85u to=89u
meas tran vout find v(out1) at=44u

let low = vector(4)
let high = vector(4)
let low[0] = low1
let low[1] = low2
let low[2] = low3
let low[3] = low4
let high[0] = high1
let high[1] = high2
let high[2] = high3
let high[3] = high4

let index = 0
while index < 4
  let current = low[index] * 1e6
  let error = (low[index] / 20u - 1) * 100
  echo "iout_ua = $&current"
  echo "iout_error_pct = $&error"
  let current = high[index] * 1e6
  let error = (high[index] / 80u - 1) * 100
  echo "iout_ua = $&current"
  echo "iout_error_pct = $&error"
  let ratio = high[index] / low[index]
  echo "range_ratio = $&ratio"
  let index = index + 1
end
echo "vout1_v = $&vout"
.endc
.end
