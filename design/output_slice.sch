v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vpm}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vpc}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=on}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=on_n}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=300
L=2.2
nf=10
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=src}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vpm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {area for 1% pair match, wide for low vdsat at 125 c} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
W=100
L=1
nf=4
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=src}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=cg}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {l = 1 keeps impact ionisation off the output, regular vt for off leakage} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
W=1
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vpc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=cg_switch}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=on}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {gate switch, long for leakage} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3
W=1
L=0.5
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=cg_switch}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vpc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=on_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {gate switch, long for leakage} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4
W=1
L=0.5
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 lab=cg_switch}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=on}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {turns cascode off} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=R1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l21 lab=cg_switch}
C {devices/lab_pin.sym} 400 330 0 1 {name=l22 lab=cg}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=vss}
T {100 kohm with the cascode gate slows its edges to tens of ns, so a range change kicks the output less} 300 350 0 0 0.2 0.2 {}
