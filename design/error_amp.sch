v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt at the current density of M3 so va tracks vbp} -40 -280 0 0 0.2 0.2 {}
T {cuts the offset and the ff_hot latch} -40 -260 0 0 0.2 0.2 {}
T {weak inversion, large area for low offset} -40 50 0 0 0.2 0.2 {}
T {loads long for matching, their offset led the Ib spread} -40 -240 0 0 0.2 0.2 {}
T {half of M1 for a 5 uA tail} 110 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vreg}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MA3
W=40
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
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=va}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=va}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MA4
W=40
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=va}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1
W=80
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=va}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vreg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vt}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MA2
W=80
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=vt}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MA5
W=4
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
C {devices/lab_pin.sym} 170 170 0 1 {name=l17 lab=vt}
C {devices/lab_pin.sym} 130 200 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 170 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 170 200 0 1 {name=l20 lab=vss}
