* model bench: out1 of the whole circuit into a replica tail at each slope code and temperature, range 0

vsup vdd 0 pwl(0 0 10u {vdd})
vgnd vss 0 0
rrange vss range 1k

* each pin follows vdd times its gain, 0 or 1, set for the code in .control
eslope1 slope1_drive 0 vdd 0 0
eslope0 slope0_drive 0 vdd 0 0
rslope1 slope1_drive slope1 1k
rslope0 slope0_drive slope0 1k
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

* every run ramps the supply from zero, so no state carries over between codes; the two
* windows show whether out1 has settled
.control
set num_threads=1
save i(vload1)
* the step grows to 200 ns (tran's fourth argument): the figures are averages over settled
* windows, and they match a run at the print step (doc/design_notes.md, CI time)
foreach temperature -40 27 125
  option temp=$temperature
  foreach code 0 1 2 3
    let high1 = floor($code / 2)
    let high0 = $code - 2 * high1
    alter eslope1 gain = $&high1
    alter eslope0 gain = $&high0
    tran 20n 50u 0 200n
    meas tran early avg i(vload1) from=38u to=42u
    meas tran late avg i(vload1) from=45u to=49u
    let early_ua = early * 1e6
    let late_ua = late * 1e6
    echo "circuit_slope $code $temperature $&early_ua $&late_ua"
    destroy all
  end
end
.endc
.end
