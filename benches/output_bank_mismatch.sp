* output_bank mismatch: out1 against out2 on the bank alone, range low, outputs held at 0.4 V

.include design/output_bank.spice

* vpm from a replica of one slice and vpc from the cascode diode, sized as in cascode_bias and fed
* by ideal sinks; the replica keeps its own mismatch in every sample, as cascode_bias's does
xmp4 rm vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2.2 W=300 nf=10
xmp5 vpm vpc rm vdd sky130_fd_pr__pfet_01v8 L=1 W=100 nf=4
xmp6 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=32 nf=1
isink_vpm vpm vss pwl(0 0 10u 20u)
isink_vpc vpc vss pwl(0 0 10u 10u)
cvpc vpc vdd 33p

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
rrange vss range 1k

vout1 out1 0 0.4
vout2 out2 0 0.4
vout3 out3 0 0.4
vout4 out4 0 0.4

xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank

.control
set num_threads=1
save i(vout1) i(vout2)
tran 20n 30u
meas tran current1 avg i(vout1) from=25u to=29u
meas tran current2 avg i(vout2) from=25u to=29u
let error = (current1 - current2) / ((current1 + current2) / 2) * 100
let current = current1 * 1e6
echo "pair_error_pct = $&error"
echo "iout_ua = $&current"
.endc
.end
