* pins: every pin left open through a supply ramp with 10 nA of leakage towards vdd, then enable on a 1 ms ramp with 10 ohm under the ip's vss, outputs into replica tails

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

vsup vdd 0 pwl(0 0 10u {vdd})
rground vss 0 10

* leakage towards vdd from a source of its own, so that vsup carries the ip's current alone
vleak leak 0 pwl(0 0 10u {vdd})
rleak_enable leak enable 180meg
rleak_range leak range 180meg
rleak_slope1 leak slope1 180meg
rleak_slope0 leak slope0 180meg

* enable stays open until the switch closes at 30 us, then rises from 0 V at 31 us to vdd at 1031 us
* through 1 kohm; range, slope1 and slope0 stay open throughout
vramp edrv 0 pwl(0 0 31u 0 1031u {vdd})
vclose close 0 pwl(0 0 30u 0 30.01u 1)
senable edrv enable close 0 driver
.model driver sw vt=0.5 vh=0.1 ron=1k roff=1e15

xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* replica tails of range 0: nfet_01v8 at M1's L and current density, 100 fF of wiring
vload1 out1 tail1 0
vload2 out2 tail2 0
vload3 out3 tail3 0
vload4 out4 tail4 0
xtail1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125
+ sa=0 sb=0 sd=0 mult=1 m=1
xtail2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125
+ sa=0 sb=0 sd=0 mult=1 m=1
xtail3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125
+ sa=0 sb=0 sd=0 mult=1 m=1
xtail4 tail4 tail4 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125
+ sa=0 sb=0 sd=0 mult=1 m=1
cwire1 out1 0 100f
cwire2 out2 0 100f
cwire3 out3 0 100f
cwire4 out4 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) i(vload1) i(vload2) i(vload3) i(vload4) v(vdd) v(vss) v(xdut.enable_on)
tran 50n 1031u
echo "open_from_us = 20"
echo "open_to_us = 30"
echo "ramp_from_us = 31"
echo "ramp_to_us = 1031"

* enable_on and the supply against the ip's own vss, which the 10 ohm lifts off ground
let i_vdd = -i(vsup)
let i_out1 = i(vload1)
let i_out2 = i(vload2)
let i_out3 = i(vload3)
let i_out4 = i(vload4)
let v_enable_on = v(xdut.enable_on) - v(vss)
let v_supply = v(vdd) - v(vss)
wrdata pins.txt i_vdd i_out1 i_out2 i_out3 i_out4 v_enable_on v_supply
.endc
.end
