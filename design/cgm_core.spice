* constant-gm core

.subckt cgm_core vdd vdd_startup vss vss_startup vbn vbp vbp_loop

* beta multiplier and loop
xbeta vdd vss vbp_loop vbn vreg beta_multiplier
xamp vdd vss vreg vbn vbp error_amp
xstartup vdd_startup vss vss_startup vbn vbp startup

* compensation to vdd, so vbp follows supply steps and ripple
xcc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc2 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc3 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc4 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

.ends cgm_core
