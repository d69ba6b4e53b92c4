* gmr: gm of a replica input device biased by out1, times a resistor matched to R

.include design/output_bank.spice
.include design/cgm_bias.spice
.include design/cgm_bias_wiring.spice

.param hold = {0.4 - 0.8*output_high}
.param units = {1 + 3*range}
.param delta = 0.02

* typical 27 C gm*R of this replica with the extracted core, the mean of output_high 0 and 1 in
* signoff sim signoff/cgm_bias.toml gmr --corner tt --samples 0 (1.6182 and 1.6175, 6.4800 and 6.4771)
.param gmr_typical_range0 = 1.6178
.param gmr_typical_range1 = 6.4786
.param gmr_typical = {range > 0.5 ? gmr_typical_range1 : gmr_typical_range0}

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
erange rdrv 0 vdd 0 {range}
rrange rdrv range 1k

ehold top 0 vdd 0 {output_high}
vout1 out1 top {hold}
vout2 out2 top {hold}
vout3 out3 top {hold}
vout4 out4 top {hold}

* parameters read back by the control block
vtypical typical 0 {gmr_typical}
vdelta deltanode 0 {delta}

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* replica input device, L of M1, W per unit at M1's density at 20 uA, fed with out1's
* current scaled by 1 - delta and then 1 + delta, so one device gives both points of gm
vscale scale 0 pwl(0 {1 - delta} 35u {1 - delta} 35.5u {1 + delta})
breplica 0 replica i = i(vout1) * v(scale)
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 L=8 W={16*units} nf=1 ad={16*units*0.29} as={16*units*0.29}
+ pd={2*(16*units + 0.29)} ps={2*(16*units + 0.29)} nrd={0.29/(16*units)} nrs={0.29/(16*units)} sa=0 sb=0 sd=0 mult=1 m=1

* matched resistor, R's width and length, read at 10 uA
iresistor 0 rtop 10u
xresistor rtop 0 0 sky130_fd_pr__res_high_po_1p41 L=50.8 mult=1 m=1

.control
set num_threads=1
save v(out1) v(replica) v(rtop) i(vout1) v(typical) v(deltanode)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 40u 0 200n
meas tran current avg i(vout1) from=30u to=39u
meas tran vminus avg v(replica) from=31u to=34.5u
meas tran vplus avg v(replica) from=36u to=39u
meas tran vresistor avg v(rtop) from=35u to=39u
meas tran vout find v(out1) at=39u
meas tran typical find v(typical) at=39u
meas tran delta find v(deltanode) at=39u
let gm = 2 * delta * current / (vplus - vminus)
let resistance = vresistor / 10u
let gmr = gm * resistance
let error = (gmr / typical - 1) * 100
let current_ua = current * 1e6
echo "gmr = $&gmr"
echo "gmr_error_pct = $&error"
echo "vout1_v = $&vout"
echo "iout1_ua = $&current_ua"
.endc
.end
