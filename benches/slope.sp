* slope: out1 at -40 C, 27 C and 125 C for each slope code, outputs held at 0.4 V, range 0

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
rrange vss range 1k

* codes 0 to 3 in 20 us steps from 40 us, pins through 1 kohm with 1 ns edges
vslope0 slope0_drive 0 pwl(0 0 40u 0 40.001u {vdd} 60u {vdd} 60.001u 0 80u 0 80.001u {vdd})
vslope1 slope1_drive 0 pwl(0 0 60u 0 60.001u {vdd})
rslope0 slope0_drive slope0 1k
rslope1 slope1_drive slope1 1k

vout1 out1 0 0.4
vout2 out2 0 0.4
vout3 out3 0 0.4
vout4 out4 0 0.4

renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* option temp reruns every model at the new temperature, at the corner's process, supply and passives
.control
set num_threads=1
save i(vout1)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
foreach temperature -40 27 125
  option temp=$temperature
  tran 20n 100u 0 200n
  echo "slope_temp_c = $temperature"
  meas tran code0 avg i(vout1) from=35u to=39u
  meas tran code1 avg i(vout1) from=55u to=59u
  meas tran code2 avg i(vout1) from=75u to=79u
  meas tran code3 avg i(vout1) from=95u to=99u
  let current = code0 * 1e6
  echo "slope_code0_ua = $&current"
  let current = code1 * 1e6
  echo "slope_code1_ua = $&current"
  let current = code2 * 1e6
  echo "slope_code2_ua = $&current"
  let current = code3 * 1e6
  echo "slope_code3_ua = $&current"
end
.endc
.end
