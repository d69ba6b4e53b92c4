* model bench: out1 of the whole circuit into a replica tail, range 0

vsup vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
vgnd vss 0 0
vrange range 0 0

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xdut vdd vss enable range slope1 slope0 out1 out2 out3 out4 cgm_bias

* replica tails, W at M1's density for 20 uA
vload1 out1 tail1 0
vload2 out2 tail2 0
vload3 out3 tail3 0
vload4 out4 tail4 0
xtail1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01813 nrs=0.01813 sa=0 sb=0 sd=0 mult=1 m=1
xtail2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01813 nrs=0.01813 sa=0 sb=0 sd=0 mult=1 m=1
xtail3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01813 nrs=0.01813 sa=0 sb=0 sd=0 mult=1 m=1
xtail4 tail4 tail4 0 0 sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01813 nrs=0.01813 sa=0 sb=0 sd=0 mult=1 m=1
cwire1 out1 0 100f
cwire2 out2 0 100f
cwire3 out3 0 100f
cwire4 out4 0 100f

* gm of the tail1 replica from a small-signal current, and R's material at 10 uA
iprobe 0 tail1 dc 0 ac 1
iresistor 0 rtop 10u
xresistor rtop 0 0 sky130_fd_pr__res_high_po_1p41 L=50.8 mult=1 m=1

* 1 V per A of out1 current, so .noise reads a current density
hsense sense 0 vload1 1

* the extracted core keeps only these net names
.nodeset v(xdut.vbn)=0.8 v(xdut.xcore.vreg)=0.8 v(xdut.vbp)={vdd-0.7}
.option itl1=500

.control
set num_threads=1
save v(vdd) i(vload1) v(rtop)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
tran 20n 30u 0 200n
meas tran current avg i(vload1) from=25u to=29u
let current_ua = current * 1e6
echo "circuit_iout_ua = $&current_ua"

* the transient's save list would leave the later analyses empty
delete all

op
let op_ua = i(vload1) * 1e6
let resistance = v(rtop) / 10u
echo "circuit_op_ua = $&op_ua"
echo "circuit_resistance = $&resistance"

alter @vsup[acmag] = 0
ac lin 1 100 100
alter @vsup[acmag] = 1
let conductance = 1 / mag(v(tail1))
echo "circuit_gm = $&conductance"

noise v(sense) vsup lin 1 100k 100k
let density = onoise_spectrum
echo "circuit_noise = $&density"
.endc
.end
