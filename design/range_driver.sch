v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=range}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=on_n}
T {L = 0.5 or longer throughout, because L = 0.15 pfets leak about 135 nA each at ff, 125 C and would fill the power-down budget} -40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=0.65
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=range_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=range}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {minimum width inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1
W=1.3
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=range_n}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=range}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {minimum width inverter} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
W=0.65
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=range_buf}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=range_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {minimum width inverter} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2
W=1.3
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=range_buf}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=range_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {minimum width inverter} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN3A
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=set}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 lab=n3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=range_n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {nand, non-overlap latch} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3B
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=n3}
C {devices/lab_pin.sym} 420 330 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=on_n}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {nand, non-overlap latch} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP3A
W=1.3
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
C {devices/lab_pin.sym} 820 330 0 1 {name=l25 lab=set}
C {devices/lab_pin.sym} 820 270 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=range_n}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=vdd}
T {nand, non-overlap latch} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP3B
W=1.3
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
C {devices/lab_pin.sym} 1220 330 0 1 {name=l29 lab=set}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=on_n}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=vdd}
T {nand, non-overlap latch} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN4
W=0.65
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=set_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=set}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {minimum width inverter} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP4
W=1.3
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
C {devices/lab_pin.sym} 420 630 0 1 {name=l37 lab=set_n}
C {devices/lab_pin.sym} 420 570 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 lab=set}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 lab=vdd}
T {minimum width inverter} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN5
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
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 lab=on}
C {devices/lab_pin.sym} 820 630 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 lab=set_n}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 lab=vss}
T {drives 24 switch gates} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l45 lab=on}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l47 lab=set_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=vdd}
T {drives 24 switch gates} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN6A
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=clear}
C {devices/lab_pin.sym} 20 930 0 1 {name=l50 lab=n6}
C {devices/lab_pin.sym} -20 900 0 0 {name=l51 lab=range_buf}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=vss}
T {nand, non-overlap latch} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN6B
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
C {devices/lab_pin.sym} 420 870 0 1 {name=l53 lab=n6}
C {devices/lab_pin.sym} 420 930 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l55 lab=on}
C {devices/lab_pin.sym} 420 900 0 1 {name=l56 lab=vss}
T {nand, non-overlap latch} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP6A
W=1.3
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
C {devices/lab_pin.sym} 820 930 0 1 {name=l57 lab=clear}
C {devices/lab_pin.sym} 820 870 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l59 lab=range_buf}
C {devices/lab_pin.sym} 820 900 0 1 {name=l60 lab=vdd}
T {nand, non-overlap latch} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP6B
W=1.3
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
C {devices/lab_pin.sym} 1220 930 0 1 {name=l61 lab=clear}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l63 lab=on}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l64 lab=vdd}
T {nand, non-overlap latch} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN7
W=0.65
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=clear_n}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l67 lab=clear}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
T {minimum width inverter} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP7
W=1.3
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
C {devices/lab_pin.sym} 420 1230 0 1 {name=l69 lab=clear_n}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l71 lab=clear}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l72 lab=vdd}
T {minimum width inverter} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN8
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 lab=on_n}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l75 lab=clear_n}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 lab=vss}
T {drives 12 switch gates} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l77 lab=on_n}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l79 lab=clear_n}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vdd}
T {drives 12 switch gates} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNK
W=0.42
L=4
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=mnk_1 lab=range}
C {devices/lab_pin.sym} 1580 0 0 0 {name=mnk_2 lab=range_n}
C {devices/lab_pin.sym} 1620 30 0 1 {name=mnk_3 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=mnk_4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=ck_1 lab=range}
C {devices/lab_pin.sym} 1800 30 0 1 {name=ck_2 lab=vss}
T {keeper and 208 fF to vss as on the pins of mode_driver, so an open range reads low} 1540 50 0 0 0.2 0.2 {}
