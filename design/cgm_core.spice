* constant-gm core

.subckt cgm_core vdd vdd_startup vss vss_startup enable_on enable_off vbn vbp vbp_loop

* beta multiplier and loop
xbeta vdd vss vbp_loop vbn vreg beta_multiplier
xamp vdd vss vreg vbn vbp error_amp
xstartup vdd_startup vss vss_startup enable_on vbn vbp startup

* compensation to vdd, so vbp follows supply steps and ripple; twelve units because vbp's
* parasitics to vss (pfet overlaps onto the diode nodes, wiring) set the ripple near the loop's
* crossover, and the share that vdd holds sets how far vbp lags
xcc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc3 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc4 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc5 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc6 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc7 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc8 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc9 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc10 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc11 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc12 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* power-down shunts; the vbp one lifts the gate line of M3, M4 and the cascode_bias copies (tens
* of pF) to vdd in well under a microsecond
xmpd1 vbp enable_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* weak, so a 20 ns enable pulse leaves vbn above the start-up's trip; at W = 2, L = 0.5 the pulse
* emptied vbn, the start-up pulled vbp under its level and out1 peaked at 1.52 times at ff_cold
xmnd1 vbn enable_off vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.ends cgm_core
