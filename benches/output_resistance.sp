* output_resistance: out1 current times its output resistance, out1 stepped by 50 mV

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}

* the step goes into the output window: up from 0.4 V, down from vdd - 0.4 V
.param step = {0.05 - 0.1*output_high}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

ehold top 0 vdd 0 {output_high}
vout1 out1 top pwl(0 {hold} 30u {hold} 31u {hold + step})
vout2 out2 top {hold}
vout3 out3 top {hold}
vout4 out4 top {hold}

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

.control
set num_threads=1
set numdgt=8
save v(out1) i(vout1)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 50u 0 200n
meas tran hold_current avg i(vout1) from=25u to=29u
meas tran hold_voltage avg v(out1) from=25u to=29u
meas tran step_current avg i(vout1) from=45u to=49u
meas tran step_voltage avg v(out1) from=45u to=49u
echo "hold_current_a = $&hold_current"
echo "hold_v = $&hold_voltage"
echo "step_v = $&step_voltage"

* the change is some ppm of the current, so it is printed apart
let change = step_current - hold_current
echo "step_change_a = $&change"
.endc
.end
