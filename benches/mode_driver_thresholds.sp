* mode_driver alone: enable's switching thresholds, rising and falling, on slow ramps

.param ramp = 10u
.param sweep = 200u

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vgnd vss 0 0

* enable up from 0 to vdd and back down, each over 200 us, after the supply is up
venable enable_drive 0 pwl(0 0 20u 0 {20u + sweep} {vdd} {40u + sweep} {vdd} {40u + 2*sweep} 0)
renable enable_drive enable 1k
rslope1 vss slope1 1k
rslope0 vss slope0 1k

xdut vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver

* the gates that each output drives in the IP, about
cload_on enable_on vss 200f
cload_off enable_off vss 200f
cload_mix1 mix1 vss 50f
cload_mix2 mix2 vss 50f
cload_mix3 mix3 vss 50f
cload_mix1_n mix1_n vss 50f
cload_mix2_n mix2_n vss 50f
cload_mix3_n mix3_n vss 50f

.control
set num_threads=1
tran 50n 450u
meas tran t_on when v(enable_on)={vdd/2} rise=1
meas tran t_off when v(enable_on)={vdd/2} fall=last
meas tran v_rise find v(enable) at=t_on
meas tran v_fall find v(enable) at=t_off
let hysteresis = (v_rise - v_fall) * 1000
print v_rise v_fall
echo "enable_rise_v = $&v_rise"
echo "enable_fall_v = $&v_fall"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
