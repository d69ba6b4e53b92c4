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
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vbt_loop}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ve}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {quarter of m3, about ib/4 into the pnp} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=ve}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
T {vertical pnp, vbe sets it} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPT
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l8 lab=vr}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbt_loop}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vdd}
T {the size of cascode_bias's vbt units, so each carries it} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=RT1
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l12 lab=vr}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l13 lab=r1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 0 0 0 {name=RT2
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l15 lab=r1}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l16 lab=r2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=RT3
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l18 lab=r2}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l19 lab=r3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=RT4
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l21 lab=r3}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l22 lab=r4}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=RT5
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l24 lab=r4}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l25 lab=r5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 0 0 0 {name=RT6
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l27 lab=r5}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l28 lab=r6}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=RT7
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l30 lab=r6}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l31 lab=r7}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 0 0 0 {name=RT8
L=61
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l33 lab=r7}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l35 lab=vss}
T {rt in 8 equal strips, it about 1.2 vbp units at 27 c} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1
W=32
L=0.5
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l36 lab=va}
C {devices/lab_pin.sym} 20 330 0 1 {name=l37 lab=vt}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=vr}
C {devices/lab_pin.sym} 20 300 0 1 {name=l39 lab=vss}
T {short and wide for tail headroom at 125 c, 0.27 pf of gate in both} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MN2
W=32
L=0.5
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l40 lab=vbt}
C {devices/lab_pin.sym} 420 330 0 1 {name=l41 lab=vt}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=ve}
C {devices/lab_pin.sym} 420 300 0 1 {name=l43 lab=vss}
T {matches mn1} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 330 0 1 {name=l44 lab=va}
C {devices/lab_pin.sym} 820 270 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l46 lab=va}
C {devices/lab_pin.sym} 820 300 0 1 {name=l47 lab=vdd}
T {near mpt's current density, short for a fast mirror pole} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l48 lab=vbt}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=va}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l51 lab=vdd}
T {matches mp1} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPD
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l52 lab=gt}
C {devices/lab_pin.sym} 20 570 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l55 lab=vdd}
T {quarter of m3 feeds the tail diode} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MND
W=80
L=2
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l56 lab=gt}
C {devices/lab_pin.sym} 420 630 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l58 lab=gt}
C {devices/lab_pin.sym} 420 600 0 1 {name=l59 lab=vss}
T {wide diode, low overdrive keeps the tail saturated at 125 c} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNT
W=80
L=2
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
C {devices/lab_pin.sym} 820 570 0 1 {name=l60 lab=vt}
C {devices/lab_pin.sym} 820 630 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 lab=gt}
C {devices/lab_pin.sym} 820 600 0 1 {name=l63 lab=vss}
T {the diode's size, ib/4 tail} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l64 lab=vbt_keep}
C {devices/lab_pin.sym} 0 930 0 1 {name=l65 lab=vdd}
T {about 30 pf on vbt with c2, mim because an lvt mos capacitor there is barely inverted} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 900 0 0 {name=C2 model=cap_mim_m3_2 W=30 L=30 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 200 930 0 1 {name=l75 lab=vbt_keep}
T {stacked over c1, its m4 bottom plate is c1's top} 140 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPS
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
C {devices/lab_pin.sym} 420 930 0 1 {name=l66 lab=vbt}
C {devices/lab_pin.sym} 420 870 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l68 lab=enable_on}
C {devices/lab_pin.sym} 420 900 0 1 {name=l69 lab=vdd}
T {vbt shunt, L = 0.5 for leakage} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNS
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
C {devices/lab_pin.sym} 820 870 0 1 {name=l70 lab=gt}
C {devices/lab_pin.sym} 820 930 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l72 lab=enable_off}
C {devices/lab_pin.sym} 820 900 0 1 {name=l73 lab=vss}
T {tail diode gate shunt} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MSA1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=msa1_1 lab=vsa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=msa1_2 lab=vr}
C {devices/lab_pin.sym} 20 1230 0 1 {name=msa1_3 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=msa1_4 lab=vss}
T {slew sense: wide lvt against a 50 nA pull-up trips at 0.26-0.34 V hot, below the 0.50 V hot vbe} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MSA2
W=0.42
L=8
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
C {devices/lab_pin.sym} 420 1170 0 1 {name=msa2_1 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=msa2_2 lab=vbp}
C {devices/lab_pin.sym} 420 1230 0 1 {name=msa2_3 lab=vsa}
C {devices/lab_pin.sym} 420 1200 0 1 {name=msa2_4 lab=vdd}
T {pull-up copy of vbp, about ib/200: the trip follows ib, not the supply} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSA3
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=msa3_1 lab=vbt}
C {devices/lab_pin.sym} 780 1200 0 0 {name=msa3_2 lab=vsa}
C {devices/lab_pin.sym} 820 1230 0 1 {name=msa3_3 lab=sa_en}
C {devices/lab_pin.sym} 820 1200 0 1 {name=msa3_4 lab=vss}
T {slews vbt down while rt carries nothing, a few ib at most} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSA4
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
C {devices/lab_pin.sym} 1220 1170 0 1 {name=msa4_1 lab=sa_en}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=msa4_2 lab=enable_on}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=msa4_3 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=msa4_4 lab=vss}
T {open while off, so the pull cannot fight the vbt shunt} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MTW
W=64
L=0.35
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
C {devices/lab_pin.sym} 420 1470 0 1 {name=mtw_1 lab=vbt}
C {devices/lab_pin.sym} 380 1500 0 0 {name=mtw_2 lab=enable_off}
C {devices/lab_pin.sym} 420 1530 0 1 {name=mtw_3 lab=vbt_keep}
C {devices/lab_pin.sym} 420 1500 0 1 {name=mtw_4 lab=vdd}
T {open while off, so c1 keeps vbt's level; lvt, wide and short, since vbt is 0.82 v at ss_cold: about 1.2 kohm there against 13 kohm at l = 0.5} 340 1550 0 0 0.2 0.2 {}
