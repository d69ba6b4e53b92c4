v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=enable}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=slope1}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=slope0}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=enable_on}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=enable_off}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=mix1}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=mix2}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=mix3}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=mix1_n}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=mix2_n}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=mix3_n}
T {L = 0.5 or longer throughout, because L = 0.15 pfets leak about 135 nA each at ff, 125 C} -40 -1040 0 0 0.2 0.2 {}
T {second inverter, enable_on drives the shunt and start-up switch gates} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=enable_on}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=enable_off}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 lab=enable_off}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l15 lab=enable_on}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP3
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
C {devices/lab_pin.sym} 20 370 0 1 {name=mp3_1 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=mp3_2 lab=slope1}
C {devices/lab_pin.sym} 20 430 0 1 {name=mp3_3 lab=slope1_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=mp3_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN3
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
C {devices/lab_pin.sym} 20 570 0 1 {name=mn3_1 lab=slope1_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=mn3_2 lab=slope1}
C {devices/lab_pin.sym} 20 630 0 1 {name=mn3_3 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=mn3_4 lab=vss}
T {slope1 inverter, the enable buffer's sizes} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP4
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
C {devices/lab_pin.sym} 420 370 0 1 {name=mp4_1 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=mp4_2 lab=slope0}
C {devices/lab_pin.sym} 420 430 0 1 {name=mp4_3 lab=slope0_n}
C {devices/lab_pin.sym} 420 400 0 1 {name=mp4_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN4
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
C {devices/lab_pin.sym} 420 570 0 1 {name=mn4_1 lab=slope0_n}
C {devices/lab_pin.sym} 380 600 0 0 {name=mn4_2 lab=slope0}
C {devices/lab_pin.sym} 420 630 0 1 {name=mn4_3 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=mn4_4 lab=vss}
T {slope0 inverter, the same} 360 650 0 0 0.2 0.2 {}
T {thermometer decode, every output and its complement from a gate of its own} -40 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP5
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
C {devices/lab_pin.sym} 20 970 0 1 {name=mp5_1 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=mp5_2 lab=slope1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=mp5_3 lab=mix1_n_stack}
C {devices/lab_pin.sym} 20 1000 0 1 {name=mp5_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP6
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=mp6_1 lab=mix1_n_stack}
C {devices/lab_pin.sym} -20 1200 0 0 {name=mp6_2 lab=slope0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=mp6_3 lab=mix1_n}
C {devices/lab_pin.sym} 20 1200 0 1 {name=mp6_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN5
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
C {devices/lab_pin.sym} 20 1370 0 1 {name=mn5_1 lab=mix1_n}
C {devices/lab_pin.sym} -20 1400 0 0 {name=mn5_2 lab=slope1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=mn5_3 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=mn5_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MN6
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
C {devices/lab_pin.sym} 220 1370 0 1 {name=mn6_1 lab=mix1_n}
C {devices/lab_pin.sym} 180 1400 0 0 {name=mn6_2 lab=slope0}
C {devices/lab_pin.sym} 220 1430 0 1 {name=mn6_3 lab=vss}
C {devices/lab_pin.sym} 220 1400 0 1 {name=mn6_4 lab=vss}
T {mix1_n nor, series pfets left at w = 2 since a code change may take microseconds} -40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP7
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
C {devices/lab_pin.sym} 620 1170 0 1 {name=mp7_1 lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=mp7_2 lab=slope1_n}
C {devices/lab_pin.sym} 620 1230 0 1 {name=mp7_3 lab=mix1}
C {devices/lab_pin.sym} 620 1200 0 1 {name=mp7_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP8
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=mp8_1 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=mp8_2 lab=slope0_n}
C {devices/lab_pin.sym} 820 1230 0 1 {name=mp8_3 lab=mix1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=mp8_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MN7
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
C {devices/lab_pin.sym} 620 1370 0 1 {name=mn7_1 lab=mix1}
C {devices/lab_pin.sym} 580 1400 0 0 {name=mn7_2 lab=slope1_n}
C {devices/lab_pin.sym} 620 1430 0 1 {name=mn7_3 lab=mix1_stack}
C {devices/lab_pin.sym} 620 1400 0 1 {name=mn7_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MN8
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
C {devices/lab_pin.sym} 620 1570 0 1 {name=mn8_1 lab=mix1_stack}
C {devices/lab_pin.sym} 580 1600 0 0 {name=mn8_2 lab=slope0_n}
C {devices/lab_pin.sym} 620 1630 0 1 {name=mn8_3 lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=mn8_4 lab=vss}
T {mix1 nand, series nfets left at w = 1, as the nor} 560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP9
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
C {devices/lab_pin.sym} 1220 1170 0 1 {name=mp9_1 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=mp9_2 lab=slope1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=mp9_3 lab=mix2_n}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=mp9_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN9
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
C {devices/lab_pin.sym} 1220 1370 0 1 {name=mn9_1 lab=mix2_n}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=mn9_2 lab=slope1}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=mn9_3 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=mn9_4 lab=vss}
T {mix2_n inverter, the enable buffer's sizes} 1160 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP10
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
C {devices/lab_pin.sym} 1620 1170 0 1 {name=mp10_1 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=mp10_2 lab=slope1_n}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=mp10_3 lab=mix2}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=mp10_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MN10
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
C {devices/lab_pin.sym} 1620 1370 0 1 {name=mn10_1 lab=mix2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=mn10_2 lab=slope1_n}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=mn10_3 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=mn10_4 lab=vss}
T {mix2 inverter, the same} 1560 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP11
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
C {devices/lab_pin.sym} 20 1970 0 1 {name=mp11_1 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=mp11_2 lab=slope1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=mp11_3 lab=mix3_n}
C {devices/lab_pin.sym} 20 2000 0 1 {name=mp11_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MP12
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
C {devices/lab_pin.sym} 220 1970 0 1 {name=mp12_1 lab=vdd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=mp12_2 lab=slope0}
C {devices/lab_pin.sym} 220 2030 0 1 {name=mp12_3 lab=mix3_n}
C {devices/lab_pin.sym} 220 2000 0 1 {name=mp12_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MN11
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
C {devices/lab_pin.sym} 20 2170 0 1 {name=mn11_1 lab=mix3_n}
C {devices/lab_pin.sym} -20 2200 0 0 {name=mn11_2 lab=slope1}
C {devices/lab_pin.sym} 20 2230 0 1 {name=mn11_3 lab=mix3_n_stack}
C {devices/lab_pin.sym} 20 2200 0 1 {name=mn11_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MN12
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
C {devices/lab_pin.sym} 20 2370 0 1 {name=mn12_1 lab=mix3_n_stack}
C {devices/lab_pin.sym} -20 2400 0 0 {name=mn12_2 lab=slope0}
C {devices/lab_pin.sym} 20 2430 0 1 {name=mn12_3 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=mn12_4 lab=vss}
T {mix3_n nand, as mix1} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MP13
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
C {devices/lab_pin.sym} 620 1770 0 1 {name=mp13_1 lab=vdd}
C {devices/lab_pin.sym} 580 1800 0 0 {name=mp13_2 lab=slope1_n}
C {devices/lab_pin.sym} 620 1830 0 1 {name=mp13_3 lab=mix3_stack}
C {devices/lab_pin.sym} 620 1800 0 1 {name=mp13_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MP14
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
C {devices/lab_pin.sym} 620 1970 0 1 {name=mp14_1 lab=mix3_stack}
C {devices/lab_pin.sym} 580 2000 0 0 {name=mp14_2 lab=slope0_n}
C {devices/lab_pin.sym} 620 2030 0 1 {name=mp14_3 lab=mix3}
C {devices/lab_pin.sym} 620 2000 0 1 {name=mp14_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MN13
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
C {devices/lab_pin.sym} 620 2170 0 1 {name=mn13_1 lab=mix3}
C {devices/lab_pin.sym} 580 2200 0 0 {name=mn13_2 lab=slope1_n}
C {devices/lab_pin.sym} 620 2230 0 1 {name=mn13_3 lab=vss}
C {devices/lab_pin.sym} 620 2200 0 1 {name=mn13_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MN14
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
C {devices/lab_pin.sym} 820 2170 0 1 {name=mn14_1 lab=mix3}
C {devices/lab_pin.sym} 780 2200 0 0 {name=mn14_2 lab=slope0_n}
C {devices/lab_pin.sym} 820 2230 0 1 {name=mn14_3 lab=vss}
C {devices/lab_pin.sym} 820 2200 0 1 {name=mn14_4 lab=vss}
T {mix3 nor, as mix1_n} 560 2250 0 0 0.2 0.2 {}
T {schmitt trigger on enable, stacks at the old inverter's sizes, enable_off high while the ip is off} -40 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 -930 0 1 {name=mp1_1 lab=vdd}
C {devices/lab_pin.sym} -20 -900 0 0 {name=mp1_2 lab=enable}
C {devices/lab_pin.sym} 20 -870 0 1 {name=mp1_3 lab=schmitt_p}
C {devices/lab_pin.sym} 20 -900 0 1 {name=mp1_4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 0 0 {name=MP1S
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
C {devices/lab_pin.sym} 20 -810 0 1 {name=mp1s_1 lab=schmitt_p}
C {devices/lab_pin.sym} -20 -780 0 0 {name=mp1s_2 lab=enable}
C {devices/lab_pin.sym} 20 -750 0 1 {name=mp1s_3 lab=enable_off}
C {devices/lab_pin.sym} 20 -780 0 1 {name=mp1s_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -660 0 0 {name=MN1S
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
C {devices/lab_pin.sym} 20 -690 0 1 {name=mn1s_1 lab=enable_off}
C {devices/lab_pin.sym} -20 -660 0 0 {name=mn1s_2 lab=enable}
C {devices/lab_pin.sym} 20 -630 0 1 {name=mn1s_3 lab=schmitt_n}
C {devices/lab_pin.sym} 20 -660 0 1 {name=mn1s_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=mn1_1 lab=schmitt_n}
C {devices/lab_pin.sym} -20 -540 0 0 {name=mn1_2 lab=enable}
C {devices/lab_pin.sym} 20 -510 0 1 {name=mn1_3 lab=vss}
C {devices/lab_pin.sym} 20 -540 0 1 {name=mn1_4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -840 0 0 {name=MP1F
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -870 0 1 {name=mp1f_1 lab=schmitt_p}
C {devices/lab_pin.sym} 180 -840 0 0 {name=mp1f_2 lab=enable_off}
C {devices/lab_pin.sym} 220 -810 0 1 {name=mp1f_3 lab=vss}
C {devices/lab_pin.sym} 220 -840 0 1 {name=mp1f_4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MN1F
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=mn1f_1 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=mn1f_2 lab=enable_off}
C {devices/lab_pin.sym} 220 -570 0 1 {name=mn1f_3 lab=schmitt_n}
C {devices/lab_pin.sym} 220 -600 0 1 {name=mn1f_4 lab=vss}
T {minimum feedback devices, 0.34 to 0.53 V of hysteresis over the corners} 160 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MNK1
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
C {devices/lab_pin.sym} 420 -570 0 1 {name=mnk1_1 lab=enable}
C {devices/lab_pin.sym} 380 -540 0 0 {name=mnk1_2 lab=enable_off}
C {devices/lab_pin.sym} 420 -510 0 1 {name=mnk1_3 lab=vss}
C {devices/lab_pin.sym} 420 -540 0 1 {name=mnk1_4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -540 0 0 {name=CK1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -570 0 1 {name=ck1_1 lab=enable}
C {devices/lab_pin.sym} 560 -510 0 1 {name=ck1_2 lab=vss}
T {keeper W = 0.42, L = 4 on enable_off holds an open pin within a millivolt of vss and costs a driver behind 1 kohm at most 26 mV} 360 -460 0 0 0.2 0.2 {}
T {208 fF to vss keeps an open pin under 0.1 V through a supply ramp, where the pfet gates alone lift it to two thirds of vdd} 360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNK2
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
C {devices/lab_pin.sym} 220 570 0 1 {name=mnk2_1 lab=slope1}
C {devices/lab_pin.sym} 180 600 0 0 {name=mnk2_2 lab=slope1_n}
C {devices/lab_pin.sym} 220 630 0 1 {name=mnk2_3 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=mnk2_4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNK3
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
C {devices/lab_pin.sym} 620 570 0 1 {name=mnk3_1 lab=slope0}
C {devices/lab_pin.sym} 580 600 0 0 {name=mnk3_2 lab=slope0_n}
C {devices/lab_pin.sym} 620 630 0 1 {name=mnk3_3 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=mnk3_4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 760 0 0 {name=CK2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 730 0 1 {name=ck2_1 lab=slope1}
C {devices/lab_pin.sym} 100 790 0 1 {name=ck2_2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 760 0 0 {name=CK3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 730 0 1 {name=ck3_1 lab=slope0}
C {devices/lab_pin.sym} 500 790 0 1 {name=ck3_2 lab=vss}
T {keepers and capacitors of slope1 and slope0 as on enable, each keeper gated by its pin's inverter} -40 810 0 0 0.2 0.2 {}
