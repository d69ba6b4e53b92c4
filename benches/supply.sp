* supply: supply current less the four output currents, outputs held at 0.4 V

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

vout1 out1 0 0.4
vout2 out2 0 0.4
vout3 out3 0 0.4
vout4 out4 0 0.4

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

.control
set num_threads=1
save i(vsup) i(vout1) i(vout2) i(vout3) i(vout4)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 40u 0 200n
meas tran supply avg i(vsup) from=35u to=39u
let total = i(vout1) + i(vout2) + i(vout3) + i(vout4)
meas tran outputs avg total from=35u to=39u
let idd = (-supply - outputs) * 1e6
echo "idd_ua = $&idd"
.endc
.end
