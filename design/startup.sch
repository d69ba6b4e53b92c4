v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weakest pfet, its running current stays under 1% of the core} -40 -280 0 0 0.2 0.2 {}
T {long so injection holds until vbn nears its level} -40 50 0 0 0.2 0.2 {}
T {small, so vsu carries a few ff and the pull ends quickly} 260 -50 0 0 0.2 0.2 {}
T {conducts only while the core carries no current} 260 -30 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_startup}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss_startup}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=enable_on}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSU2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd_startup}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=vsu}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd_startup}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSU1
W=0.42
L=15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=vsu}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss_startup}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MSU3
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 lab=vsu}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=limit}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l12 lab=vss}
T {wider than msu3, so the pull keeps its strength} 260 150 0 0 0.2 0.2 {}
T {opens the pull while the ip is off, so it cannot fight the vbp shunt} 260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MSU4
W=2
L=0.5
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=pull}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=enable_on}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=vss_startup}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 30 2 0 {name=RSU
L=35
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 0 0 1 {name=l17 lab=limit}
C {devices/lab_pin.sym} 300 60 0 1 {name=l18 lab=pull}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=vss}
T {32 kohm limits the pull to about 3 ib and follows ib's dependence on r} 360 20 0 0 0.2 0.2 {}
