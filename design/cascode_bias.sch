v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=enable_on}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=enable_off}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vbt}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=mix1}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=mix2}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=mix3}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=mix1_n}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=mix2_n}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=mix3_n}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=vpm}
C {devices/iopin.sym} -400 -10 0 0 {name=p14 lab=vpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB0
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=mpb0_1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=mpb0_2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=mpb0_3 lab=gn}
C {devices/lab_pin.sym} 20 0 0 1 {name=mpb0_4 lab=vdd}
T {vbp unit, a quarter of m3, always into gn} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1
W=256
L=8
nf=16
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=dn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=gn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {wide diode at ib, low overdrive, long so its gate area filters supply ripple near 500 khz; fingers of 16 as drawn, since wider ones leave the diffusion too far from its tap} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2
W=32
L=1
nf=4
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=dn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=cn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {diode cascode, sets its vds} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP3
W=20
L=16
nf=2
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=cn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {ib/8 copy for cascode gate} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN3
W=0.5
L=2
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=cn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=cn}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {narrow long diode, sink vds margin} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN4
W=512
L=8
nf=32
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=sm}
C {devices/lab_pin.sym} 420 330 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=gn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {twice the diode, 2 ib for vpm} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN5
W=64
L=1
nf=8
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
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 lab=vpm}
C {devices/lab_pin.sym} 820 330 0 1 {name=l26 lab=sm}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=cn}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=vss}
T {twice the diode cascode} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN6
W=256
L=8
nf=16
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=l29 lab=sp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=gn}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l32 lab=vss}
T {the diode's size, ib for vpc} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN7
W=32
L=1
nf=4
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=vpc}
C {devices/lab_pin.sym} 20 630 0 1 {name=l34 lab=sp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=cn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {the diode cascode's size} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP4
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
C {devices/lab_pin.sym} 420 630 0 1 {name=l37 lab=rm}
C {devices/lab_pin.sym} 420 570 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 lab=vpm}
C {devices/lab_pin.sym} 420 600 0 1 {name=l40 lab=vdd}
T {replica of slice mirror, its fingers as wide as the slice's (30 um): at 15 um the outputs read 2.9% low at tt} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP5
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
C {devices/lab_pin.sym} 820 630 0 1 {name=l41 lab=vpm}
C {devices/lab_pin.sym} 820 570 0 1 {name=l42 lab=rm}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 lab=vpc}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 lab=vdd}
T {replica of slice cascode, fingers as the slice's (25 um)} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP6
W=32
L=4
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
C {devices/lab_pin.sym} 1220 630 0 1 {name=l45 lab=vpc}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l47 lab=vpc}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=vdd}
T {long low-density diode sets mirror vsd and follows the cascode over temperature} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=C1
W=238
L=18.65
nf=7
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=vpc_keep}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=vdd}
T {33 pf holds vpc on range change, through msw; lvt gate capacitance, since vpc sits a pfet_01v8 vsg below vdd and inverts it at every corner (7.3 to 7.6 ff/um2)} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPD2
W=4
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
C {devices/lab_pin.sym} 420 870 0 1 {name=mpd2_1 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=mpd2_2 lab=enable_on}
C {devices/lab_pin.sym} 420 930 0 1 {name=mpd2_3 lab=vpm}
C {devices/lab_pin.sym} 420 900 0 1 {name=mpd2_4 lab=vdd}
T {vpm shunt, lifts 16 slice gates and mp4 in well under 1 us} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPD3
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
C {devices/lab_pin.sym} 820 870 0 1 {name=mpd3_1 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=mpd3_2 lab=enable_on}
C {devices/lab_pin.sym} 820 930 0 1 {name=mpd3_3 lab=vpc}
C {devices/lab_pin.sym} 820 900 0 1 {name=mpd3_4 lab=vdd}
T {vpc shunt, msw keeps c1's charge meanwhile} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MND2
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
C {devices/lab_pin.sym} 1220 870 0 1 {name=mnd2_1 lab=gn}
C {devices/lab_pin.sym} 1180 900 0 0 {name=mnd2_2 lab=enable_off}
C {devices/lab_pin.sym} 1220 930 0 1 {name=mnd2_3 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=mnd2_4 lab=vss}
T {diode gate shunt, L = 0.5 for leakage} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MND3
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=mnd3_1 lab=cn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=mnd3_2 lab=enable_off}
C {devices/lab_pin.sym} 20 1230 0 1 {name=mnd3_3 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=mnd3_4 lab=vss}
T {cascode gate shunt} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 20 1470 0 1 {name=mpb1_1 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=mpb1_2 lab=vbp}
C {devices/lab_pin.sym} 20 1530 0 1 {name=mpb1_3 lab=bp1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=mpb1_4 lab=vdd}
T {vbp unit, a quarter of m3} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MPT1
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
C {devices/lab_pin.sym} 20 1770 0 1 {name=mpt1_1 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=mpt1_2 lab=vbt}
C {devices/lab_pin.sym} 20 1830 0 1 {name=mpt1_3 lab=bt1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=mpt1_4 lab=vdd}
T {vbt unit, the size of slope_ref's master, about 1.2 vbp units at tt} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MSB1
W=4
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
C {devices/lab_pin.sym} 20 2070 0 1 {name=msb1_1 lab=bp1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=msb1_2 lab=mix1_n}
C {devices/lab_pin.sym} 20 2130 0 1 {name=msb1_3 lab=gn}
C {devices/lab_pin.sym} 20 2100 0 1 {name=msb1_4 lab=vss}
T {into gn, w = 4 for about 6 mv of drop at ss_cold with gn near 0.6 v, l = 0.5 for leakage} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MDB1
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
C {devices/lab_pin.sym} 20 2370 0 1 {name=mdb1_1 lab=bp1}
C {devices/lab_pin.sym} -20 2400 0 0 {name=mdb1_2 lab=mix1}
C {devices/lab_pin.sym} 20 2430 0 1 {name=mdb1_3 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=mdb1_4 lab=vss}
T {into vss, full gate drive, l = 0.5 for leakage at 125 c} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MST1
W=4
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
C {devices/lab_pin.sym} 20 2670 0 1 {name=mst1_1 lab=bt1}
C {devices/lab_pin.sym} -20 2700 0 0 {name=mst1_2 lab=mix1}
C {devices/lab_pin.sym} 20 2730 0 1 {name=mst1_3 lab=gn}
C {devices/lab_pin.sym} 20 2700 0 1 {name=mst1_4 lab=vss}
T {into gn, as msb1} -60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MDT1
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
C {devices/lab_pin.sym} 20 2970 0 1 {name=mdt1_1 lab=bt1}
C {devices/lab_pin.sym} -20 3000 0 0 {name=mdt1_2 lab=mix1_n}
C {devices/lab_pin.sym} 20 3030 0 1 {name=mdt1_3 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=mdt1_4 lab=vss}
T {into vss, as mdb1} -60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 420 1470 0 1 {name=mpb2_1 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=mpb2_2 lab=vbp}
C {devices/lab_pin.sym} 420 1530 0 1 {name=mpb2_3 lab=bp2}
C {devices/lab_pin.sym} 420 1500 0 1 {name=mpb2_4 lab=vdd}
T {vbp unit, a quarter of m3} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MPT2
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
C {devices/lab_pin.sym} 420 1770 0 1 {name=mpt2_1 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=mpt2_2 lab=vbt}
C {devices/lab_pin.sym} 420 1830 0 1 {name=mpt2_3 lab=bt2}
C {devices/lab_pin.sym} 420 1800 0 1 {name=mpt2_4 lab=vdd}
T {vbt unit, the size of slope_ref's master, about 1.2 vbp units at tt} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MSB2
W=4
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
C {devices/lab_pin.sym} 420 2070 0 1 {name=msb2_1 lab=bp2}
C {devices/lab_pin.sym} 380 2100 0 0 {name=msb2_2 lab=mix2_n}
C {devices/lab_pin.sym} 420 2130 0 1 {name=msb2_3 lab=gn}
C {devices/lab_pin.sym} 420 2100 0 1 {name=msb2_4 lab=vss}
T {into gn, w = 4 for about 6 mv of drop at ss_cold with gn near 0.6 v, l = 0.5 for leakage} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MDB2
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
C {devices/lab_pin.sym} 420 2370 0 1 {name=mdb2_1 lab=bp2}
C {devices/lab_pin.sym} 380 2400 0 0 {name=mdb2_2 lab=mix2}
C {devices/lab_pin.sym} 420 2430 0 1 {name=mdb2_3 lab=vss}
C {devices/lab_pin.sym} 420 2400 0 1 {name=mdb2_4 lab=vss}
T {into vss, full gate drive, l = 0.5 for leakage at 125 c} 340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=MST2
W=4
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
C {devices/lab_pin.sym} 420 2670 0 1 {name=mst2_1 lab=bt2}
C {devices/lab_pin.sym} 380 2700 0 0 {name=mst2_2 lab=mix2}
C {devices/lab_pin.sym} 420 2730 0 1 {name=mst2_3 lab=gn}
C {devices/lab_pin.sym} 420 2700 0 1 {name=mst2_4 lab=vss}
T {into gn, as msb2} 340 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MDT2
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
C {devices/lab_pin.sym} 420 2970 0 1 {name=mdt2_1 lab=bt2}
C {devices/lab_pin.sym} 380 3000 0 0 {name=mdt2_2 lab=mix2_n}
C {devices/lab_pin.sym} 420 3030 0 1 {name=mdt2_3 lab=vss}
C {devices/lab_pin.sym} 420 3000 0 1 {name=mdt2_4 lab=vss}
T {into vss, as mdb2} 340 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MPB3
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
C {devices/lab_pin.sym} 820 1470 0 1 {name=mpb3_1 lab=vdd}
C {devices/lab_pin.sym} 780 1500 0 0 {name=mpb3_2 lab=vbp}
C {devices/lab_pin.sym} 820 1530 0 1 {name=mpb3_3 lab=bp3}
C {devices/lab_pin.sym} 820 1500 0 1 {name=mpb3_4 lab=vdd}
T {vbp unit, a quarter of m3} 740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MPT3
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
C {devices/lab_pin.sym} 820 1770 0 1 {name=mpt3_1 lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=mpt3_2 lab=vbt}
C {devices/lab_pin.sym} 820 1830 0 1 {name=mpt3_3 lab=bt3}
C {devices/lab_pin.sym} 820 1800 0 1 {name=mpt3_4 lab=vdd}
T {vbt unit, the size of slope_ref's master, about 1.2 vbp units at tt} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MSB3
W=4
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
C {devices/lab_pin.sym} 820 2070 0 1 {name=msb3_1 lab=bp3}
C {devices/lab_pin.sym} 780 2100 0 0 {name=msb3_2 lab=mix3_n}
C {devices/lab_pin.sym} 820 2130 0 1 {name=msb3_3 lab=gn}
C {devices/lab_pin.sym} 820 2100 0 1 {name=msb3_4 lab=vss}
T {into gn, w = 4 for about 6 mv of drop at ss_cold with gn near 0.6 v, l = 0.5 for leakage} 740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MDB3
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
C {devices/lab_pin.sym} 820 2370 0 1 {name=mdb3_1 lab=bp3}
C {devices/lab_pin.sym} 780 2400 0 0 {name=mdb3_2 lab=mix3}
C {devices/lab_pin.sym} 820 2430 0 1 {name=mdb3_3 lab=vss}
C {devices/lab_pin.sym} 820 2400 0 1 {name=mdb3_4 lab=vss}
T {into vss, full gate drive, l = 0.5 for leakage at 125 c} 740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=MST3
W=4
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
C {devices/lab_pin.sym} 820 2670 0 1 {name=mst3_1 lab=bt3}
C {devices/lab_pin.sym} 780 2700 0 0 {name=mst3_2 lab=mix3}
C {devices/lab_pin.sym} 820 2730 0 1 {name=mst3_3 lab=gn}
C {devices/lab_pin.sym} 820 2700 0 1 {name=mst3_4 lab=vss}
T {into gn, as msb3} 740 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MDT3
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
C {devices/lab_pin.sym} 820 2970 0 1 {name=mdt3_1 lab=bt3}
C {devices/lab_pin.sym} 780 3000 0 0 {name=mdt3_2 lab=mix3_n}
C {devices/lab_pin.sym} 820 3030 0 1 {name=mdt3_3 lab=vss}
C {devices/lab_pin.sym} 820 3000 0 1 {name=mdt3_4 lab=vss}
T {into vss, as mdb3} 740 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSW
W=4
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
C {devices/lab_pin.sym} 420 1170 0 1 {name=msw_1 lab=vpc}
C {devices/lab_pin.sym} 380 1200 0 0 {name=msw_2 lab=enable_on}
C {devices/lab_pin.sym} 420 1230 0 1 {name=msw_3 lab=vpc_keep}
C {devices/lab_pin.sym} 420 1200 0 1 {name=msw_4 lab=vss}
T {open while off, so c1 keeps vpc's level and the wake does not slew it; about 1.5 kohm, narrow since its junction on vpc adds supply ripple} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MSS
W=4
L=4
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=mss_1 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=mss_2 lab=vpc}
C {devices/lab_pin.sym} 820 1230 0 1 {name=mss_3 lab=slew_sense}
C {devices/lab_pin.sym} 820 1200 0 1 {name=mss_4 lab=vdd}
T {an eighth of mp6, ib/8 at vpc's level} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSK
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
C {devices/lab_pin.sym} 1220 1170 0 1 {name=msk_1 lab=slew_sense}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=msk_2 lab=gn}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=msk_3 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=msk_4 lab=vss}
T {ib/32, so slew_sense falls while vpc is above its level} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MSH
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
C {devices/lab_pin.sym} 1220 1470 0 1 {name=msh_1 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=msh_2 lab=enable_on}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=msh_3 lab=slew_sense}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=msh_4 lab=vdd}
T {holds slew_sense high while off} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MSIP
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
C {devices/lab_pin.sym} 1220 1770 0 1 {name=msip_1 lab=vdd}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=msip_2 lab=slew_sense}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=msip_3 lab=slew_on}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=msip_4 lab=vdd}
T {slew inverter} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MSIN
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
C {devices/lab_pin.sym} 1220 2070 0 1 {name=msin_1 lab=slew_on}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=msin_2 lab=slew_sense}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=msin_3 lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=msin_4 lab=vss}
T {slew inverter} 1140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MSL
W=0.42
L=2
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
C {devices/lab_pin.sym} 1220 2370 0 1 {name=msl_1 lab=vpc}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=msl_2 lab=slew_on}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=msl_3 lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=msl_4 lab=vss}
T {slews vpc down from vdd on a start from empty} 1140 2450 0 0 0.2 0.2 {}
