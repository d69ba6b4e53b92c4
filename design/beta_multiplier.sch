v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt so vbp stays above the amplifier tail at ss_cold 1.62 V} -40 -280 0 0 0.2 0.2 {}
T {long and 640 um2, their mismatch led the Ib spread} -40 -260 0 0 0.2 0.2 {}
T {about 0.22 V overdrive at 10 uA} -40 50 0 0 0.2 0.2 {}
T {64 um2 for matching} -40 70 0 0 0.2 0.2 {}
T {four unit copies of M1, repeated instances rather than m=} 360 50 0 0 0.2 0.2 {}
T {sets Ib = 10 uA at tt, a drawable width} 640 230 0 0 0.2 0.2 {}
T {holds c(vbn) above c(vreg) to keep the loop zero in the left half-plane} -240 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vbp_loop}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vreg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=160
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp_loop}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M4
W=160
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=vbp_loop}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=vreg}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2a
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=vreg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=vreg}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vr}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2b
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vreg}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=vreg}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=vr}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2c
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=vreg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=vreg}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=vr}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2d
W=8
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=vreg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=vreg}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=vr}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 200 2 0 {name=R1
L=50.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l29 lab=vr}
C {devices/lab_pin.sym} 600 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MCN
W=14
L=14
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 170 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -220 200 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} -180 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -180 200 0 1 {name=l35 lab=vss}
