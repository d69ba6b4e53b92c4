* noise: out1 current noise density at 100 kHz into a replica tail, range 0

.include design/output_bank.spice
.include design/cgm_bias_wiring.spice

vsup vdd 0 {vdd} ac 1
vgnd vss 0 0
vrange range 0 0

rslope1 vss slope1 1k
rslope0 vss slope0 1k
renable vdd enable 1k
xmode vdd vss enable slope1 slope0 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n mode_driver

xcore vdd vdd vss vss enable_on enable_off vbn vbp vbp cgm_core
xslope vdd vss enable_on enable_off vbp vbt vbt slope_ref
xbias vdd vss enable_on enable_off vbp vbt mix1 mix2 mix3 mix1_n mix2_n mix3_n vpm vpc cascode_bias
xbank vdd vss vpm vpc range out1 out2 out3 out4 output_bank

* wiring between the leaves, as in cgm_bias
xwiring vdd vss enable range slope1 slope0 out1 out2 out3 out4 enable_on enable_off mix1 mix2 mix3 mix1_n mix2_n mix3_n vbn vbp vbt vpm vpc cgm_bias_wiring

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

* 1 V per A of out1 current, so .noise reads a current density
hsense sense 0 vload1 1

.nodeset v(vbn)=0.8 v(xcore.vreg)=0.8 v(vbp)={vdd-0.7} v(xcore.xamp.vt)=0.33
+ v(xcore.xamp.va)={vdd-0.7} v(xcore.xstartup.vsu)=0

* the small-signal operating point needs more than the default 100 iterations
.option itl1=500

.control
set num_threads=1
op
let branch = i(vload1) / 2 * 1e6
echo "op_branch_ua = $&branch"
echo "op_branch_min_ua = 5"
noise v(sense) vsup lin 1 100k 100k
setplot noise1
let density = onoise_spectrum * 1e12
echo "noise_pa_rthz = $&density"
.endc
.end
